* MF AND ITS COPIES AT THE CHANNEL'S OPERATING POINT
* The gate line and the p-well follow the output, so the input and then X are swept about it.
Vdd vdd 0 {vdd}
.include benches/bias.inc
Xbias iamp ifb ish bn bs bnd bp bc bleed lvl vdd 0 cedra_bias
Xfb in out x ifb vdd 0 cedra_fb

* PORTS
Vout out 0 dc {csa_out} ac 0
Vin in 0 dc {csa_out} ac 0
Vx x 0 dc {csa_out} ac 0

* SWEEP
.csparam low = {csa_out - span}
.csparam high = {csa_out + span}

.control
set wr_singlescale
set wr_vecnames
dc vin $&low $&high 1m
let mf = -i(vin)
let mz = -i(vx)
wrdata feedback_mf.txt mf mz
destroy
dc vx $&low $&high 1m
let mf = -i(vin)
let mz = -i(vx)
wrdata feedback_mz.txt mf mz
destroy

* NODE ADMITTANCES AT THE OPERATING POINT
op
foreach port in out
  alter @v{$port}[acmag] = 1
  ac dec 20 10k 100meg
  wrdata feedback_{$port}.txt real(i(vin)) imag(i(vin)) real(i(vout)) imag(i(vout)) real(i(vx)) imag(i(vx))
  alter @v{$port}[acmag] = 0
  destroy
end
.endc
.end
