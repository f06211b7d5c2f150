.subckt cedra_csa in out x bp bc bn ifb vdd vss
Xamp in out bp bc bn vdd vss cedra_amp
Xfb in out x ifb vdd vss cedra_fb
.ends
