* DISCRIMINATOR AT THE CHANNEL'S BASELINE
* A slow ramp through the threshold and back gives the trips and the slope, and a CR-RC pulse
* 3 mV over the trimmed threshold gives the delay, as a 2 fC pulse against a 1 fC threshold.
Vdd vdd 0 {vdd}
.include benches/bias.inc
Xbias iamp ifb ish bn bs bnd bp bc bleed lvl vdd 0 cedra_bias
.param threshold = {shaper_out + 0.003}
.param span = 0.010
.param sweep = 200u
.param tau = 250n

* THRESHOLD
Vthreshold threshold 0 {threshold}
Rthreshold threshold vth 10k
Cthreshold vth 0 1p

* SHAPER STAND-IN
* The ramp starts 10 mV low so that the operating point has a single solution.
.func crrc(t0, peak) {peak * (time > t0 ? (time - t0) / tau * exp(1 - (time - t0) / tau) : 0)}
Vramp ramp 0 PWL(0 {shaper_out} 10u {shaper_out} 15u {threshold - span} {15u + sweep} {threshold + span}
+ {15u + 2 * sweep} {threshold - span} {20u + 2 * sweep} {shaper_out})
Bshaper shaper 0 V = {v(ramp) + crrc(5u, 0.006)}
Rshaper shaper inp 10k

* DISCRIMINATOR AND ITS LOAD
Xdisc inp vth hit bnd vdd 0 cedra_disc
Xload hit 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1
Cload hit 0 10f

* LEVELS FOR THE MEASURES
.csparam half = {vdd / 2}
.csparam low = {0.1 * vdd}
.csparam high = {0.9 * vdd}
.csparam level = {threshold}
.csparam ramp_end = {20u + 2 * sweep}

.control
save hit inp vth shaper

* TRIPS ON THE SLOW RAMP
tran 10n $&ramp_end 0 10n
meas tran up_time when v(hit)=$&half rise=1 from=15u
meas tran down_time when v(hit)=$&half fall=1 from=$&up_time
meas tran low_time when v(hit)=$&low rise=1 from=15u
meas tran high_time when v(hit)=$&high rise=1 from=15u
meas tran up_input find v(inp) at=$&up_time
meas tran up_threshold find v(vth) at=$&up_time
meas tran down_input find v(inp) at=$&down_time
meas tran down_threshold find v(vth) at=$&down_time
meas tran low_input find v(inp) at=$&low_time
meas tran high_input find v(inp) at=$&high_time
let offset = up_input - up_threshold
let hysteresis = up_input - up_threshold - down_input + down_threshold
let span = high_input - low_input
print offset hysteresis span

* DELAY AT THE TRIMMED THRESHOLD
let trimmed = level - offset
alter vthreshold dc = $&trimmed
tran 1n 8u 0 1n
meas tran cross_time when v(shaper)=$&level rise=1 from=5u to=6u
meas tran hit_time when v(hit)=$&half rise=1 from=5u to=7u
let delay = hit_time - cross_time
print delay
.endc
.end
