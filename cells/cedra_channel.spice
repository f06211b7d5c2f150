.include cedra_csa.spice
.include cedra_shaper.spice

.subckt cedra_channel in hit vth trim0 trim1 trim2 trim3 trim4 trim5 iamp ifb ish idac vdd vss
Xbias iamp ifb ish bn bs bnd bp bc bleed lvl vdd vss cedra_bias
Xcsa in out x bp bc bn bleed ifb vdd vss cedra_csa
Xshaper out x s sh lift lvl bp bc bn bleed bs ifb vdd vss cedra_shaper
Xdac lift sh trim0 trim1 trim2 trim3 trim4 trim5 idac vdd vss cedra_dac
Xdisc sh vth hit bnd vdd vss cedra_disc
.ends
