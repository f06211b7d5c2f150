.subckt cedra_shaper out x s sh lvl bp bc bn ish ifb vdd vss
Xnet out x s sh lvl ish ifb vdd vss cedra_shnet
Xamp s sh bp bc bn vdd vss cedra_amp
.ends
