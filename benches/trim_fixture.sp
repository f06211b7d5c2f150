* CHANNEL FOR THE TRIM SEARCH
Vdd vdd 0 {vdd}
.include benches/channel.inc
