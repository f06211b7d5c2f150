* cedra_dac block bench
.option num_threads=1
* Gear integration, because trapezoidal integration makes the current of the 0 V source ring from point to point.
.option method=gear

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iidac 0 idac 100n
Ridac idac 0 1g

* LIFT AND SHAPER OUTPUT
* LIFT is held at V1 and SH one pre-shift below it, as the shaper holds them. The 0 V sources read the
* current that the cell drives into LIFT, which the channel passes through Rlift, and every span is
* referred to 25 kOhm from it.
Vlift lift 0 {vdd-0.55}
Vshaper sh 0 {vdd-0.9}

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

Xdac lift sh trim0 trim1 trim2 trim3 trim4 trim5 idac vdd 0 cedra_dac

.control
save vdd vlift#branch vdd#branch
op
let supply_level = v(vdd)
set high = "$&supply_level"
destroy
setplot const
let delivered = vector(64)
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
  let const.delivered[code] = vlift#branch[last]
  let const.supply[code] = -vdd#branch[last]
  destroy
  setplot const
  let code = code + 1
end

* FIGURES
let lsb = abs(delivered[63] - delivered[0]) / 63
let steps = delivered[1,63] - delivered[0,62]
let lsb_na = lsb * 1e9
let span_down_mv = (delivered[0] - delivered[32]) * 25e3 * 1e3
let span_up_mv = (delivered[32] - delivered[63]) * 25e3 * 1e3
let step_min_lsb = -vecmax(steps) / lsb
let fixed_ua = delivered[63] * 1e6
let current_ua = vecmax(supply) * 1e6
echo "lsb_na = $&lsb_na"
echo "span_down_mv = $&span_down_mv"
echo "span_up_mv = $&span_up_mv"
echo "step_min_lsb = $&step_min_lsb"
echo "fixed_ua = $&fixed_ua"
echo "current_ua = $&current_ua"
.endc
.end
