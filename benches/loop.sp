CEDRA loop: responses of the CSA and shaper loops to two-way injection at each amplifier output
Vdd vdd 0 {vdd}
.include benches/sources.inc

* CHANNEL WITH BOTH LOOPS BROKEN BY PROBES
* Each probe is a 0 V source in series and a 0 A current source, so the operating point is kept.
Xbias iamp ifb ish bn bs bnd bp bc bleed lvl vdd 0 cedra_bias
Xcsa in csadrive bp bc bn bleed vdd 0 cedra_amp
Vcsa csadrive out dc 0 ac 0
Icsa 0 csadrive dc 0 ac 0
Xfb in out x ifb vdd 0 cedra_fb
Xnet out x s sh lift lvl bs ifb vdd 0 cedra_shnet
Xshaper s shdrive bp bc bn bleed vdd 0 cedra_amp
Vshaper shdrive sh dc 0 ac 0
Ishaper 0 shdrive dc 0 ac 0
Xdac lift sh trim0 trim1 trim2 trim3 trim4 trim5 idac vdd 0 cedra_dac
Xdisc sh vth hit bnd vdd 0 cedra_disc

.control
* The strip source carries an AC value for the noise deck, so it is silenced here.
alter idet acmag = 0
set wr_singlescale
set wr_vecnames

* CSA LOOP
alter vcsa acmag = 1
ac dec 20 1k 10G
alter vcsa acmag = 0
alter icsa acmag = 1
ac dec 20 1k 10G
let voltage_run_voltage_real = real(ac1.v(csadrive))
let voltage_run_voltage_imag = imag(ac1.v(csadrive))
let voltage_run_current_real = real(ac1.i(vcsa))
let voltage_run_current_imag = imag(ac1.i(vcsa))
let current_run_voltage_real = real(v(csadrive))
let current_run_voltage_imag = imag(v(csadrive))
let current_run_current_real = real(i(vcsa))
let current_run_current_imag = imag(i(vcsa))
wrdata loop_csa.txt voltage_run_voltage_real voltage_run_voltage_imag voltage_run_current_real voltage_run_current_imag current_run_voltage_real current_run_voltage_imag current_run_current_real current_run_current_imag
alter icsa acmag = 0

* SHAPER LOOP
alter vshaper acmag = 1
ac dec 20 1k 10G
alter vshaper acmag = 0
alter ishaper acmag = 1
ac dec 20 1k 10G
let voltage_run_voltage_real = real(ac3.v(shdrive))
let voltage_run_voltage_imag = imag(ac3.v(shdrive))
let voltage_run_current_real = real(ac3.i(vshaper))
let voltage_run_current_imag = imag(ac3.i(vshaper))
let current_run_voltage_real = real(v(shdrive))
let current_run_voltage_imag = imag(v(shdrive))
let current_run_current_real = real(i(vshaper))
let current_run_current_imag = imag(i(vshaper))
wrdata loop_shaper.txt voltage_run_voltage_real voltage_run_voltage_imag voltage_run_current_real voltage_run_current_imag current_run_voltage_real current_run_voltage_imag current_run_current_real current_run_current_imag
.endc
.end
