* AMPLIFIERS AT THE CHANNEL'S OPERATING POINT
* Both share one bias cell as in the channel, and each run drives one port alone. The inputs are swept
* over the pulse's swing with the output held, since the input device's current is exponential in tens
* of millivolts, and the output conductance is read along the output's swing, since a cascode near its
* rail gains with the swing.
Vdd vdd 0 {vdd}
.include benches/bias.inc
Xbias iamp ifb ish bn bs bnd bp bc bleed lvl vdd 0 cedra_bias

* CSA
Xcsa csa_in csa_out bp bc bn bleed vdd 0 cedra_amp
Vcsa_in csa_in 0 dc {csa_in} ac 0
Vcsa_out csa_out 0 dc {csa_out} ac 0

* SHAPER AMPLIFIER
Xshaper shaper_in shaper_out bp bc bn bleed vdd 0 cedra_amp
Vshaper_in shaper_in 0 dc {shaper_in} ac 0
Vshaper_out shaper_out 0 dc {shaper_out} ac 0

* SWEEP SPANS
* The CSA output falls on a charge and the shaper output rises.
.csparam csa_in_low = {csa_in - 0.06}
.csparam csa_in_high = {csa_in + 0.06}
.csparam shaper_in_low = {shaper_in - 0.06}
.csparam shaper_in_high = {shaper_in + 0.06}
.csparam low_csa = {csa_out - 0.3}
.csparam high_csa = {csa_out + 0.02}
.csparam low_shaper = {baseline_low - 0.02}
.csparam high_shaper = {shaper_out + 0.3}

.control
set wr_singlescale
set wr_vecnames
op
print i(vcsa_out) i(vshaper_out)

* ONE PORT A RUN
foreach port csa_in csa_out shaper_in shaper_out
  alter @v{$port}[acmag] = 1
  ac dec 20 10k 1g
  wrdata amplifier_{$port}.txt real(i(vcsa_in)) imag(i(vcsa_in)) real(i(vcsa_out)) imag(i(vcsa_out)) real(i(vshaper_in)) imag(i(vshaper_in)) real(i(vshaper_out)) imag(i(vshaper_out))
  alter @v{$port}[acmag] = 0
  destroy
end

* INPUT SWEEPS
dc vcsa_in $&csa_in_low $&csa_in_high 2m
let current = -i(vcsa_out)
wrdata amplifier_input_csa.txt current
destroy
dc vshaper_in $&shaper_in_low $&shaper_in_high 2m
let current = -i(vshaper_out)
wrdata amplifier_input_shaper.txt current
destroy

* OUTPUT CONDUCTANCE ALONG THE SWING
* Each level gets its own operating point and an AC run at 100 kHz, where the bias lines' filters
* hold as in a pulse. A point prints as its level and then its conductance.
destroy
setplot const
foreach amplifier csa shaper
  alter @v{$amplifier}_out[acmag] = 1
  let level = low_$amplifier
  while level < high_$amplifier
    alter v{$amplifier}_out dc = $&level
    ac lin 1 100k 100k
    let output_point_$amplifier = level
    print output_point_$amplifier
    let output_point_$amplifier = -real(i(v{$amplifier}_out))
    print output_point_$amplifier
    destroy
    setplot const
    let level = level + 0.01
  end
  alter @v{$amplifier}_out[acmag] = 0
end
.endc
.end
