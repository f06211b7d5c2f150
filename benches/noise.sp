CEDRA noise: output noise by device and the 1 fC pulse at trim codes 0, 32 and 63
Vdd vdd 0 {vdd}
.include benches/channel.inc

* KLU gives wrong noise here, so this deck uses the sparse solver.
.options sparse

.control
set wr_singlescale
set wr_vecnames

let supply = @vdd[dc]
foreach code 0 32 63

  * TRIM CODE
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vtrim{$bit} dc = $&level
  end

  * OUTPUT NOISE
  noise v(xchannel.sh) idet dec 40 100 1G 1
  setplot noise1
  wrdata noise_code{$code}_spectrum.txt onoise_spectrum
  setplot noise2
  print all > noise_code{$code}_devices.txt
  destroy all

  * PULSE OF 1 FC
  * A noise analysis stops when anything is saved, so the saves are deleted again after the pulse.
  save v(xchannel.sh) i(vsense)
  alter @idet[pulse] = [ 0 1u 0.5u 0.1n 0.1n 0.9n 1 ]
  tran 0.5n 1.5u 0 2n
  let iin = i(vsense)
  wrdata noise_code{$code}_pulse.txt v(xchannel.sh) iin
  destroy all
  delete all
end
.endc
.end
