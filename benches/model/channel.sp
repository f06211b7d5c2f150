* TRANSISTOR CHANNEL AFTER ONE CHARGE
Vdd vdd 0 {vdd}
.include benches/channel.inc
.csparam amplitude = {charge / 1n}

.control
save v(xchannel.sh) v(xchannel.out) i(vsense)
alter @idet[pulse] = [ 0 $&amplitude 1u 0.1n 0.1n 0.9n 1 ]
tran 0.5n 5u 0 2n
let iin = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata channel_pulse.txt v(xchannel.sh) v(xchannel.out) iin
.endc
.end
