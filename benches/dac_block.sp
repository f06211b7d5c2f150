* cedra_dac block bench
.option num_threads=1
* Gear integration, because trapezoidal integration makes the current of the 0 V source ring from point to point.
.option method=gear

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iidac 0 idac 100n
Ridac idac 0 1g

* SUMMING NODE
* The 0 V source reads the current that leaves the cell at s, and every span is referred to 340 kOhm from it.
* Here s sits 0.16 to 0.24 V above V1, where the shaper would hold it at V1, so the fixed source has less headroom than in the channel.
Vbaseline v1 0 {vdd-0.52}
Xload v1 load 0 sky130_fd_pr__res_high_po w=1 l=1045 ; 340 kOhm at tt
Vsense s load 0

* TRIM CODE
* The code is static and every run starts from its own operating point, so the drivers need no edges.
Vtrim0 code0 0 0
Vtrim1 code1 0 0
Vtrim2 code2 0 0
Vtrim3 code3 0 0
Vtrim4 code4 0 0
Vtrim5 code5 0 0
Rtrim0 code0 trim0 1k
Rtrim1 code1 trim1 1k
Rtrim2 code2 trim2 1k
Rtrim3 code3 trim3 1k
Rtrim4 code4 trim4 1k
Rtrim5 code5 trim5 1k

Xdac s trim0 trim1 trim2 trim3 trim4 trim5 idac vdd 0 cedra_dac

.control
save vdd vsense#branch vdd#branch
op
let supply_level = v(vdd)
set high = "$&supply_level"
destroy
setplot const
let pulled = vector(64)
let supply = vector(64)

* SWEEP CODES
* Each code gets its own operating point because the gate line of the sinks settles in tens of microseconds.
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = $high * (rest % 2)
    alter vtrim$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  tran 20n 1u
  let last = length(time) - 1
  let const.pulled[code] = -vsense#branch[last]
  let const.supply[code] = -vdd#branch[last]
  destroy
  setplot const
  let code = code + 1
end

* FIGURES
let lsb = abs(pulled[63] - pulled[0]) / 63
let steps = pulled[1,63] - pulled[0,62]
let lsb_na = lsb * 1e9
let span_down_mv = (pulled[32] - pulled[0]) * 340e3 * 1e3
let span_up_mv = (pulled[63] - pulled[32]) * 340e3 * 1e3
let step_min_lsb = vecmin(steps) / lsb
let fixed_ua = -pulled[0] * 1e6
let current_ua = vecmax(supply) * 1e6
echo "lsb_na = $&lsb_na"
echo "span_down_mv = $&span_down_mv"
echo "span_up_mv = $&span_up_mv"
echo "step_min_lsb = $&step_min_lsb"
echo "fixed_ua = $&fixed_ua"
echo "current_ua = $&current_ua"
.endc
.end
