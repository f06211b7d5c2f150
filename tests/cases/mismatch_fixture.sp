Vdd vdd 0 {vdd}
Idet 0 in pulse(0 1u 0.3u 0.1n 0.1n 0.9n 10u)
Vth vth 0 0.6
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {vdd}
Xchannel in hit vth trim0 trim1 trim2 trim3 trim4 trim5 probe vdd 0 mismatch_channel
