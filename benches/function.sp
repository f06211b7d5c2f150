CEDRA function: hit decisions at 0, 0.5, 2, 10 and 80 fC
Vdd vdd 0 {vdd}
.include benches/channel.inc

* Charges 0, 0.5, 2, 10 and 80 fC, 5 us apart, the largest last
Itrain 0 sense pwl(0 0
+ 7u 0 7.0001u 0.5u 7.001u 0.5u 7.0011u 0
+ 12u 0 12.0001u 2u 12.001u 2u 12.0011u 0
+ 17u 0 17.0001u 10u 17.001u 10u 17.0011u 0
+ 22u 0 22.0001u 80u 22.001u 80u 22.0011u 0)

.control
save v(hit) v(xchannel.sh) v(vdd)

* THRESHOLD AT 1 FC ABOVE THE SETTLED BASELINE
op
let baseline = v(xchannel.sh)
let threshold = baseline + 3m
alter vth dc = $&threshold
echo "baseline_v = $&baseline"

* DECISIONS
tran 2n 27u 0 5n
let half = v(vdd)[0] / 2
let errors = 0
meas tran hit0 max v(hit) from=2u to=7u
meas tran hit1 max v(hit) from=7u to=12u
meas tran hit2 max v(hit) from=12u to=17u
meas tran hit3 max v(hit) from=17u to=22u
meas tran hit4 max v(hit) from=22u to=27u
if hit0 > half
  let errors = errors + 1
end
if hit1 > half
  let errors = errors + 1
end
if hit2 < half
  let errors = errors + 1
end
if hit3 < half
  let errors = errors + 1
end
if hit4 < half
  let errors = errors + 1
end
echo "errors = $&errors"
.endc
.end
