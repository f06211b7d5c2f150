CEDRA repeat: two 80 fC pulses 5 us apart
Vdd vdd 0 {vdd}
.include benches/channel.inc

* Second charge, 5 us after the first
Isecond 0 sense pulse(0 80u 6u 0.1n 0.1n 0.9n 1)

.control
save v(xchannel.sh)
alter @idet[pulse] = [ 0 80u 1u 0.1n 0.1n 0.9n 1 ]
tran 1n 12u 0 5n

* PEAKS ABOVE THE BASELINE BEFORE EACH PULSE
meas tran baseline1 avg v(xchannel.sh) from=0.5u to=1u
meas tran peak1 max v(xchannel.sh) from=1u to=6u
meas tran baseline2 find v(xchannel.sh) at=6u
meas tran peak2 max v(xchannel.sh) from=6u to=11u
let second_peak_pct = 100 * (peak2 - baseline2) / (peak1 - baseline1)
echo "second_peak_pct = $&second_peak_pct"
.endc
.end
