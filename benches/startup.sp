CEDRA startup: supply ramp from all nodes at 0 V, against the operating point
Vdd vdd 0 pwl(0 0 10u {vdd})
.include benches/channel.inc

.csparam supply = {vdd}

.control
save v(xchannel.sh) i(vsense)
set wr_singlescale
set wr_vecnames

* 10 fC every 20 us through both runs
alter @idet[pulse] = [ 0 10u 20u 0.1n 0.1n 0.9n 20u ]

* REFERENCE FROM THE OPERATING POINT
* The supply is held at its final value here, since the operating point takes the ramp's value at time 0.
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
tran 5n 45u 0 500n
let iin = i(vsense)
wrdata startup_reference.txt v(xchannel.sh) iin
destroy all

* SUPPLY RAMP
alter @vdd[pwl] = [ 0 0 10u $&supply ]
tran 20n 2m 0 500n uic
let iin = i(vsense)
wrdata startup_record.txt v(xchannel.sh) iin
.endc
.end
