* TRIM DAC AT THE CHANNEL'S OPERATING POINT
* LIFT and SH are held at their levels, and the DAC's current into each and the conductance each
* sees are read at every code.
Vdd vdd 0 {vdd}
.include benches/bias.inc
Xdac lift sh trim0 trim1 trim2 trim3 trim4 trim5 idac vdd 0 cedra_dac

* PORTS
Vlift lift 0 dc {lift_level} ac 0
Vsh sh 0 dc {shaper_out} ac 0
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

  * ADMITTANCE OF EACH PORT TO THE SUPPLIES
  * The conductance is read at 100 kHz and the capacitance at 1 MHz, as for the network.
  foreach port lift sh
    alter @v{$port}[acmag] = 1
    ac lin 1 100k 100k
    let {$port}_conductance = -real(i(vlift)) - real(i(vsh))
    print {$port}_conductance
    destroy
    ac lin 1 1meg 1meg
    let {$port}_capacitance = (-imag(i(vlift)) - imag(i(vsh))) / (2 * pi * 1e6)
    print {$port}_capacitance
    destroy
    alter @v{$port}[acmag] = 0
  end
  setplot const
  let code = code + 1
end
.endc
.end
