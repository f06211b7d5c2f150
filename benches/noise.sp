CEDRA noise: output noise and the 1 fC pulse
Vdd vdd 0 {vdd}
.include benches/channel.inc

* KLU gives wrong noise here, so this deck uses the sparse solver.
.options sparse

.control
set wr_singlescale
set wr_vecnames

* OUTPUT NOISE
noise v(xchannel.sh) idet dec 40 100 1G
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* PULSE OF 1 FC
setplot const
save v(xchannel.sh) i(vsense)
alter @idet[pulse] = [ 0 1u 0.5u 0.1n 0.1n 0.9n 1 ]
tran 0.5n 1.5u 0 2n
let iin = i(vsense)
wrdata noise_pulse.txt v(xchannel.sh) iin
.endc
.end
