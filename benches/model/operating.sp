* CHANNEL AT ITS OPERATING POINT
* Mid code sets every block's level. The baseline is then read at both ends of the code range too,
* where the discriminator also works.
Vdd vdd 0 {vdd}
.include benches/channel.inc
.csparam high = {vdd}

.control
op
print v(in) v(xchannel.out) v(xchannel.x) v(xchannel.s) v(xchannel.sh) v(xchannel.lift) v(vth)
print v(iamp) v(ifb) v(ish) v(idac)

* BASELINE AT CODES 0 AND 63
alter vtrim5 dc = 0
op
let baseline_code0 = v(xchannel.sh)
print baseline_code0
alter vtrim0 dc = $&high
alter vtrim1 dc = $&high
alter vtrim2 dc = $&high
alter vtrim3 dc = $&high
alter vtrim4 dc = $&high
alter vtrim5 dc = $&high
op
let baseline_code63 = v(xchannel.sh)
print baseline_code63
.endc
.end
