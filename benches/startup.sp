CEDRA startup: supply ramp from all nodes at 0 V
Vdd vdd 0 pwl(0 0 10u {vdd})
.include benches/channel.inc

.control
save v(xchannel.sh)
tran 0.2u 2m 0 1u uic

* LAST TIME THE BASELINE IS MORE THAN 1 MV FROM ITS FINAL VALUE
let final = v(xchannel.sh)[length(v(xchannel.sh)) - 1]
let distance = abs(v(xchannel.sh) - final)
meas tran settle when distance=1m cross=last
let settle_us = settle * 1e6
echo "settle_us = $&settle_us"
echo "baseline_v = $&final"
.endc
.end
