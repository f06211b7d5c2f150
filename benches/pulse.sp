CEDRA pulse: 80 fC at the shaper output
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
save v(xchannel.sh) i(vsense)
alter @idet[pulse] = [ 0 80u 1u 0.1n 0.1n 0.9n 1 ]
tran 0.5n 5u 0 2n

* RECORD FOR THE POST SCRIPT
let iin = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(xchannel.sh) iin
.endc
.end
