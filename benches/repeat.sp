CEDRA repeat: two 80 fC pulses 5 us apart
Vdd vdd 0 {vdd}
.include benches/channel.inc

* Second charge, 5 us after the first
Isecond 0 sense pulse(0 80u 6u 0.1n 0.1n 0.9n 1)

.control
save v(xchannel.sh) i(vsense)
alter @idet[pulse] = [ 0 80u 1u 0.1n 0.1n 0.9n 1 ]
tran 1n 12u 0 5n

* RECORD FOR THE POST SCRIPT
let iin = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata repeat.txt v(xchannel.sh) iin
.endc
.end
