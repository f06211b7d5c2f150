* cedra_disc block bench
.option num_threads=1
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* CORNER LEVELS
* Shaper baseline at ss 1.62 V, typical and ff 1.98 V
.param base = {vdd < 1.7 ? 0.76 : vdd > 1.9 ? 1.43 : 1.05}
.param femtocoulomb = 0.003
.param threshold = {base + femtocoulomb}
.param tau = 250n
.param span = 0.010
.param sweep = 200u

* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vcell vcell 0 {vdd}
Ibias vdd bn 5u
XMreference bn bn 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=1 nf=4 ad=0.49 as=0.73 pd=4.52 ps=6.78

* THRESHOLD
Vthreshold vth 0 {threshold}
Rthreshold vth inn 10k
Cthreshold inn 0 1p

* SHAPER STAND-IN
* CR-RC pulses of 2, 0.5, 101, 2 and 0.5 fC, then a slow ramp up and down through the threshold.
* The ramp starts 10 mV low so that the operating point has a single solution.
.func crrc(t0, peak) {peak * (time > t0 ? (time - t0) / tau * exp(1 - (time - t0) / tau) : 0)}
Vramp ramp 0 PWL(0 {base - span} 0.5u {base} 45u {base} 50u {threshold - span} {50u + sweep} {threshold + span}
+ {50u + 2 * sweep} {threshold - span} {55u + 2 * sweep} {base})
Bshaper shaper 0 V = {v(ramp) + crrc(10u, 2 * femtocoulomb) + crrc(15u, 0.5 * femtocoulomb) + crrc(20u, 101 * femtocoulomb)
+ + crrc(30u, 2 * femtocoulomb) + crrc(35u, 0.5 * femtocoulomb)}
Rshaper shaper inp 10k

* DEVICE UNDER TEST
Xdisc inp inn hit bn vcell 0 cedra_disc
Xload hit 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1
Cload hit 0 10f

* LEVELS FOR THE MEASURES
.csparam half = {vdd / 2}
.csparam level = {threshold}
.csparam ramp_end = {55u + 2 * sweep}

.control
save hit inp inn shaper vcell#branch
tran 2n $&ramp_end 0 5n

* TRIPS ON THE SLOW RAMP
meas tran up_time when v(hit)=$&half rise=1 from=50u
meas tran down_time when v(hit)=$&half fall=1 from=$&up_time
meas tran up_input find v(inp) at=$&up_time
meas tran up_threshold find v(inn) at=$&up_time
meas tran down_input find v(inp) at=$&down_time
meas tran down_threshold find v(inn) at=$&down_time
let offset_mv = 1000 * (up_input - up_threshold)
let hysteresis_mv = 1000 * (up_input - up_threshold - down_input + down_threshold)

* IDLE CURRENT
meas tran idle_current avg vcell#branch from=1u to=5u
let current_ua = -1e6 * idle_current

* DECISIONS AT THE THRESHOLD
meas tran idle_peak max v(hit) from=1u to=10u
meas tran fire_peak max v(hit) from=10u to=15u
meas tran quiet_peak max v(hit) from=15u to=20u
meas tran large_peak max v(hit) from=20u to=25u
meas tran large_after find v(hit) at=25u
meas tran again_peak max v(hit) from=30u to=35u
meas tran again_quiet_peak max v(hit) from=35u to=40u
let errors = (idle_peak gt half) + (fire_peak lt half) + (quiet_peak gt half) + (large_peak lt half)
let errors = errors + (large_after gt half) + (again_peak lt half) + (again_quiet_peak gt half)

echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "current_ua = $&current_ua"
echo "errors = $&errors"

* DECISIONS AND DELAY AFTER TRIM
* The threshold is moved by the measured offset so that the up trip sits at 1 fC, as trim would place
* it. This keeps the pulses meaningful in every mismatch sample.
let trimmed = level - offset_mv / 1000
alter Vthreshold dc = $&trimmed
tran 2n 40u 0 5n
meas tran cross_time when v(shaper)=$&level rise=1 from=10u to=11u
meas tran hit_time when v(hit)=$&half rise=1 from=10u to=13u
let delay_ns = 1e9 * (hit_time - cross_time)
meas tran trimmed_idle_peak max v(hit) from=1u to=10u
meas tran trimmed_fire_peak max v(hit) from=10u to=15u
meas tran trimmed_quiet_peak max v(hit) from=15u to=20u
meas tran trimmed_large_peak max v(hit) from=20u to=25u
meas tran trimmed_large_after find v(hit) at=25u
meas tran trimmed_again_peak max v(hit) from=30u to=35u
meas tran trimmed_again_quiet_peak max v(hit) from=35u to=40u
let errors_trimmed = (trimmed_idle_peak gt half) + (trimmed_fire_peak lt half) + (trimmed_quiet_peak gt half) + (trimmed_large_peak lt half)
let errors_trimmed = errors_trimmed + (trimmed_large_after gt half) + (trimmed_again_peak lt half) + (trimmed_again_quiet_peak gt half)

echo "delay_ns = $&delay_ns"
echo "errors_trimmed = $&errors_trimmed"
.endc
.end
