CEDRA pulse: 1 fC and 80 fC at the shaper output
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
save v(xchannel.sh) i(vsense)
set wr_singlescale
set wr_vecnames

* SMALLEST CHARGE
* The MOS resistors stay at their linear point here, so 1 fC gives the longest peaking.
alter @idet[pulse] = [ 0 1u 1u 0.1n 0.1n 0.9n 1 ]
tran 0.5n 2.5u 0 2n
let iin = i(vsense)
wrdata pulse_1fc.txt v(xchannel.sh) iin
destroy all

* LARGEST CHARGE
alter @idet[pulse] = [ 0 80u 1u 0.1n 0.1n 0.9n 1 ]
tran 0.5n 5u 0 2n
let iin = i(vsense)
wrdata pulse_80fc.txt v(xchannel.sh) iin
.endc
.end
