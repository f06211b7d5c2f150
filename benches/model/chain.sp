* VERILOG-A CHAIN AFTER ONE CHARGE
* The model is loaded by the project's ngspice start-up file, and its parameters come from the block runs.
* The trim code comes as six bits.
Vdd vdd 0 {vdd}
.include benches/sources.inc
.include chain.inc
Nchain in hit vth trim0 trim1 trim2 trim3 trim4 trim5 iamp ifb ish idac vdd 0 chain
.csparam amplitude = {charge / 1n}
.csparam start = {start}
.csparam length = {length}
.csparam step = {step}
.csparam level0 = {bit0 * vdd}
.csparam level1 = {bit1 * vdd}
.csparam level2 = {bit2 * vdd}
.csparam level3 = {bit3 * vdd}
.csparam level4 = {bit4 * vdd}
.csparam level5 = {bit5 * vdd}

.control
save v(nchain#sh) v(nchain#out) i(vsense) v(nchain#x) v(nchain#s) v(nchain#lift)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
alter vtrim4 dc = $&level4
alter vtrim5 dc = $&level5
alter @idet[pulse] = [ 0 $&amplitude $&start 0.1n 0.1n 0.9n 1 ]
tran 0.25n $&length 0 $&step
let iin = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata chain_pulse.txt v(nchain#sh) v(nchain#out) iin v(nchain#x) v(nchain#s) v(nchain#lift)
.endc
.end
