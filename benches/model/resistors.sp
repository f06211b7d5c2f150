* RD AND RI AT THE CHANNEL'S OPERATING POINT
* X and then LIFT take steps of both signs from their levels, each back to the level before the next.
* Rd's coupled half follows X only faster than its restore (tens of microseconds), so a DC sweep would
* give the wrong curve, while steps of a pulse's length see the coupled gate and the filtered gate line
* as a pulse does. Both sweeps run again with S and the swept side moved down together by the shift,
* since S falls by tens of millivolts on a large pulse and the halves with fixed gates follow it.
Vdd vdd 0 {vdd}
.include benches/bias.inc
.include steps.inc
Xbias iamp ifb ish bn bs bnd bp bc bleed lvl vdd 0 cedra_bias
Xnet out x s sh lift lvl bs ifb vdd 0 cedra_shnet
Xdac lift sh 0 0 0 0 0 vdd idac vdd 0 cedra_dac

* PORTS
Vout out 0 {csa_out}
Vs s 0 {shaper_in}
Vsh sh 0 {shaper_out}
Vx_level x_level 0 {x_level}
Ex x x_level steps 0 1
Vlift_level lift_level 0 {lift_level}
Elift lift lift_level steps 0 0
.csparam duration = {duration}
.csparam s_shifted = {shaper_in + shift}
.csparam x_shifted = {x_level + shift}
.csparam lift_shifted = {lift_level + shift}

.control
set wr_singlescale
set wr_vecnames

* RD
tran 5n $&duration 0 5n
wrdata resistor_rd.txt v(steps) i(vs) i(vsh)
destroy

* RI
alter @ex[gain] = 0
alter @elift[gain] = 1
tran 5n $&duration 0 5n
wrdata resistor_ri.txt v(steps) i(vs) i(vsh)
destroy

* RI WITH S SHIFTED
alter vs dc = $&s_shifted
alter vx_level dc = $&x_shifted
alter vlift_level dc = $&lift_shifted
tran 5n $&duration 0 5n
wrdata resistor_ri_shifted.txt v(steps) i(vs) i(vsh)
destroy

* RD WITH S SHIFTED
alter @ex[gain] = 1
alter @elift[gain] = 0
tran 5n $&duration 0 5n
wrdata resistor_rd_shifted.txt v(steps) i(vs) i(vsh)
destroy
.endc
.end
