* TRANSISTOR CHANNEL AFTER ONE CHARGE
* The trim code comes as six bits. The model bench bounds the time step, since with 2 ns steps the MOS
* resistors' charge kink at zero drain-source voltage moved the 1 fC peak by up to 1.4 %.
Vdd vdd 0 {vdd}
.include benches/channel.inc
.csparam amplitude = {charge / 1n}
.csparam start = {start}
.csparam length = {length}
.csparam step = {step}
.csparam level0 = {bit0 * vdd}
.csparam level1 = {bit1 * vdd}
.csparam level2 = {bit2 * vdd}
.csparam level3 = {bit3 * vdd}
.csparam level4 = {bit4 * vdd}
.csparam level5 = {bit5 * vdd}

.control
save v(xchannel.sh) v(xchannel.out) i(vsense)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
alter vtrim4 dc = $&level4
alter vtrim5 dc = $&level5
alter @idet[pulse] = [ 0 $&amplitude $&start 0.1n 0.1n 0.9n 1 ]
tran 0.25n $&length 0 $&step
let iin = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.txt v(xchannel.sh) v(xchannel.out) iin
.endc
.end
