CEDRA linearity: ten charges from 5 to 80 fC
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
save v(xchannel.sh) i(vsense)
set wr_singlescale
set wr_vecnames

* Every charge gets its own transient from the operating point, so no pulse rides on the last one's tail.
foreach charge 5 13.333 21.667 30 38.333 46.667 55 63.333 71.667 80
  let amplitude = $charge * 1e-6
  alter @idet[pulse] = [ 0 $&amplitude 0.5u 0.1n 0.1n 0.9n 1 ]
  tran 1n 1.5u 0 2n
  let iin = i(vsense)
  wrdata linearity_{$charge}.txt v(xchannel.sh) iin
  destroy all
end
.endc
.end
