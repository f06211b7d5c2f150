CEDRA dac: settled baseline at every trim code
Vdd vdd 0 {vdd}
.include benches/channel.inc

.control
save v(xchannel.sh)
let supply = @vdd[dc]
let code = 0
echo "# code baseline_v" > dac.txt
while code < 64
  let bit0 = supply * (floor(code / 1) - 2 * floor(code / 2))
  let bit1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let bit2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let bit3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let bit4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let bit5 = supply * (floor(code / 32) - 2 * floor(code / 64))
  alter vtrim0 dc = $&bit0
  alter vtrim1 dc = $&bit1
  alter vtrim2 dc = $&bit2
  alter vtrim3 dc = $&bit3
  alter vtrim4 dc = $&bit4
  alter vtrim5 dc = $&bit5
  op
  let baseline = v(xchannel.sh)
  echo "$&code $&baseline" >> dac.txt
  let code = code + 1
end
.endc
.end
