* BIAS SOURCES AT THE CHANNEL PINS

* Bias currents with the parallel resistance of a real source, under 1% of each.
Iamp vdd iamp 5u
Ramp vdd iamp 1G
Ifb ifb 0 10n
Rfb ifb 0 1T
Ish vdd ish 2u
Rsh vdd ish 10G
Idac vdd idac 0.1u
Rdac vdd idac 100G
