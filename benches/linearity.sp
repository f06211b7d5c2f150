CEDRA linearity: ten charges from 0.5 to 80 fC
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
save v(xchannel.sh) i(vsense)
set wr_singlescale
set wr_vecnames

* Every charge gets its own transient from the operating point, so no pulse rides on the last one's tail.
foreach charge 0.5 1 2 5 10 20 35 50 65 80
  let amplitude = $charge * 1e-6
  alter @idet[pulse] = [ 0 $&amplitude 0.5u 0.1n 0.1n 0.9n 1 ]
  tran 1n 1.5u 0 2n
  let iin = i(vsense)
  wrdata linearity_{$charge}.txt v(xchannel.sh) iin
  destroy all
end
.endc
.end
