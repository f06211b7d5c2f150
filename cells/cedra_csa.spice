.subckt cedra_csa in out x bp bc bn bleed ifb vdd vss
Xamp in out bp bc bn bleed vdd vss cedra_amp
Xfb in out x ifb vdd vss cedra_fb
.ends
