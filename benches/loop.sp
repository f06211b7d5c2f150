CEDRA loop: CSA and shaper loop gains by two-way injection at each amplifier output
Vdd vdd 0 {vdd}
.include benches/sources.inc

* CHANNEL WITH BOTH LOOPS BROKEN BY PROBES
* Each probe is a 0 V source in series and a 0 A current source, so the operating point is kept.
Xbias iamp ifb ish bn bs bnd bp bc lvl vdd 0 cedra_bias
Xcsa in csadrive bp bc bn vdd 0 cedra_amp
Vcsa csadrive out dc 0 ac 0
Icsa 0 csadrive dc 0 ac 0
Xfb in out x ifb vdd 0 cedra_fb
Xnet out x s sh lvl bs vdd 0 cedra_shnet
Xshaper s shdrive bp bc bn vdd 0 cedra_amp
Vshaper shdrive sh dc 0 ac 0
Ishaper 0 shdrive dc 0 ac 0
Xdac s trim0 trim1 trim2 trim3 trim4 trim5 idac vdd 0 cedra_dac
Xdisc sh vth hit bnd vdd 0 cedra_disc

.control
* The strip source carries an AC value for the noise deck, so it is silenced here.
alter idet acmag = 0

* CSA LOOP
alter vcsa acmag = 1
ac dec 20 1k 10G
alter vcsa acmag = 0
alter icsa acmag = 1
ac dec 20 1k 10G
let voltage1 = ac1.v(csadrive)
let current1 = ac1.i(vcsa)
let voltage2 = v(csadrive)
let current2 = i(vcsa)
let loop = -1/(1-1/(2*(current1*voltage2 - voltage1*current2) + voltage1 + current2))
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac csa_crossover_hz when magnitude=1 fall=1
meas ac csa_phase find phase when magnitude=1 fall=1
let csa_pm_deg = 180 + csa_phase
let csa_dc_gain = magnitude[0]
echo "csa_pm_deg = $&csa_pm_deg"
echo "csa_loop_gain_lf = $&csa_dc_gain"
alter icsa acmag = 0

* SHAPER LOOP
alter vshaper acmag = 1
ac dec 20 1k 10G
alter vshaper acmag = 0
alter ishaper acmag = 1
ac dec 20 1k 10G
let voltage1 = ac3.v(shdrive)
let current1 = ac3.i(vshaper)
let voltage2 = v(shdrive)
let current2 = i(vshaper)
let loop = -1/(1-1/(2*(current1*voltage2 - voltage1*current2) + voltage1 + current2))
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac shaper_crossover_hz when magnitude=1 fall=1
meas ac shaper_phase find phase when magnitude=1 fall=1
let shaper_pm_deg = 180 + shaper_phase
echo "shaper_pm_deg = $&shaper_pm_deg"
.endc
.end
