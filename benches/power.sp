CEDRA power: idle channel at the supply
Vdd vdd 0 {vdd}
.include cells/cedra_channel.spice
.include benches/sources.inc
Xchannel in hit vth trim0 trim1 trim2 trim3 trim4 trim5 iamp ifb ish idac vdd 0 cedra_channel

.control
save i(vdd) v(vdd)
tran 10n 12u 0 50n
meas tran current avg i(vdd) from=2u to=12u
let power_uw = -current * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
.endc
.end
