* CHANNEL AT ITS OPERATING POINT
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
op
print v(in) v(xchannel.out) v(xchannel.x) v(xchannel.s) v(xchannel.sh) v(xchannel.lift) v(vth)
print v(iamp) v(ifb) v(ish) v(idac)
.endc
.end
