.subckt cedra_shaper out x s sh lift lvl bp bc bn bleed ish ifb vdd vss
Xnet out x s sh lift lvl ish ifb vdd vss cedra_shnet
Xamp s sh bp bc bn bleed vdd vss cedra_amp
.ends
