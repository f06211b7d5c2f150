* BENCH SOURCES AROUND THE CHANNEL PINS

* Bias currents
.include benches/bias.inc

* Strip: charge source with 2 pF beside it, through 50 Ohm.
Idet 0 sense pulse(0 0 1u 0.1n 0.1n 0.9n 1) ac 1
Vsense sense strip 0
Cstrip strip 0 2p
Rstrip strip in 50

* Threshold through 10 kOhm with 1 pF at the pin.
Vth threshold 0 1
Rthreshold threshold vth 10k
Cthreshold vth 0 1p

* Trim code through 1 kOhm, mid code by default
Vtrim0 code0 0 dc 0
Vtrim1 code1 0 dc 0
Vtrim2 code2 0 dc 0
Vtrim3 code3 0 dc 0
Vtrim4 code4 0 dc 0
Vtrim5 code5 0 dc {vdd}
Rtrim0 code0 trim0 1k
Rtrim1 code1 trim1 1k
Rtrim2 code2 trim2 1k
Rtrim3 code3 trim3 1k
Rtrim4 code4 trim4 1k
Rtrim5 code5 trim5 1k

* Hit output load
Xload hit 0 0 vdd vdd hitbuffered sky130_fd_sc_hd__buf_1
Chit hit 0 10f
