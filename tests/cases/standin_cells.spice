.subckt standin_channel in hit vth trim0 trim1 trim2 trim3 trim4 trim5 vdd vss offset=0

* CHARGE TO VOLTAGE
Cin in vss 1p
Rin in vss 250k

* SHAPER WITH DAC
Bcode code vss v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5)) / v(vdd, vss)
Bshaper sh vss v = 1.0 + 3*v(in, vss) + 1.33m*(v(code, vss) - 32)

* COMPARATOR
Bhit hit vss v = v(vdd, vss)/2 * (1 + tanh((v(sh, vss) - v(vth, vss) - offset) / 0.1m))
.ends
