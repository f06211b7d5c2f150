CEDRA linearity: ten charges from 0.5 to 80 fC at trim codes 0, 32 and 63
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
save v(xchannel.sh) i(vsense)
set wr_singlescale
set wr_vecnames

let supply = @vdd[dc]
foreach code 0 32 63

  * TRIM CODE
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1)))
    alter vtrim{$bit} dc = $&level
  end

  * Every charge gets its own transient from the operating point, so no pulse rides on the last one's tail.
  foreach charge 0.5 1 2 5 10 20 35 50 65 80
    let amplitude = $charge * 1e-6
    alter @idet[pulse] = [ 0 $&amplitude 0.5u 0.1n 0.1n 0.9n 1 ]
    tran 1n 1.5u 0 2n
    let iin = i(vsense)
    wrdata linearity_code{$code}_{$charge}.txt v(xchannel.sh) iin
    destroy all
  end
end
.endc
.end
