* TRIM DAC AT THE CHANNEL'S OPERATING POINT
* LIFT and SH are held at their levels, and the DAC's current into each is read at every code.
Vdd vdd 0 {vdd}
.include benches/bias.inc
Xdac lift sh trim0 trim1 trim2 trim3 trim4 trim5 idac vdd 0 cedra_dac

* PORTS
Vlift lift 0 {lift_level}
Vsh sh 0 {shaper_out}
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
.csparam high = {vdd}

.control
let code = 0
while code < 64

  * BITS OF THE CODE
  let rest = code
  let bit = 0
  while bit < 6
    let level = $&high * (rest % 2)
    alter vtrim$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * CURRENTS INTO THE PORTS
  op
  print vlift#branch vsh#branch
  destroy
  setplot const
  let code = code + 1
end
.endc
.end
