* SHAPER NETWORK AT THE CHANNEL'S OPERATING POINT
* Every port is held at its level. The trim DAC and the discriminator load LIFT and SH as in the
* channel, with the DAC at mid code and the threshold 3 mV above SH.
Vdd vdd 0 {vdd}
.include benches/bias.inc
Xbias iamp ifb ish bn bs bnd bp bc bleed lvl vdd 0 cedra_bias
Xnet out x s sh lift lvl bs ifb vdd 0 cedra_shnet
Xdac lift sh 0 0 0 0 0 vdd idac vdd 0 cedra_dac
Xdisc sh vth hit bnd vdd 0 cedra_disc
Vth vth 0 {shaper_out + 0.003}
Xload hit 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1
Chit hit 0 10f

* PORTS
Vout out 0 dc {csa_out} ac 0
Vx x 0 dc {x_level} ac 0
Vs s 0 dc {shaper_in} ac 0
Vsh sh 0 dc {shaper_out} ac 0
Vlift lift 0 dc {lift_level} ac 0

.control
set wr_singlescale
set wr_vecnames
op
print i(vx) i(vs) i(vsh) i(vlift)

* NODE ADMITTANCES
foreach port x s lift sh
  alter @v{$port}[acmag] = 1
  ac dec 20 10k 100meg
  wrdata network_{$port}.txt real(i(vout)) imag(i(vout)) real(i(vx)) imag(i(vx)) real(i(vs)) imag(i(vs)) real(i(vlift)) imag(i(vlift)) real(i(vsh)) imag(i(vsh))
  alter @v{$port}[acmag] = 0
  destroy
end
.endc
.end
