CEDRA power: idle channel at the supply
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
save i(vdd) v(vdd)
tran 10n 12u 0 50n
meas tran current avg i(vdd) from=2u to=12u
let power_uw = -current * v(vdd)[0] * 1e6
echo "power_uw = $&power_uw"
.endc
.end
