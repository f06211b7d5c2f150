.subckt cedra_bias iamp ifb ish bn bs bnd bp bc bleed lvl vdd vss

* AMPLIFIER REFERENCE
XMN0 iamp iamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=4 ad=0.725 as=0.725 pd=6.45 ps=6.45 $ four 1 x 12 um units at 5 uA, the unit of every NMOS source

* PMOS MIRROR FOR DIODE FEEDS
XMN1 pm bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 1.25 uA
XMP1 pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ mirror reference
XMP2 bnd pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ feeds the discriminator reference
XMP3 bcd pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ feeds the NMOS cascode diode

* DISCRIMINATOR REFERENCE
XMN2 bnd bnd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1.25 uA at the density of a 3.36 x 1 um diode at 5 uA

* CASCODE BIASES
XMN3 bcd bcd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=12 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L 0.042 puts Vgs near Vgs(M3) + Vdsat(M4) + 80 mV with 7.5 uA in M3

* The PMOS cascode gate comes from a copy of M1 and M2, so Vsd(M1) follows M1's Vdsat. The M1 copy has its
* gate at V1 and half M1's density, which puts it in its knee, and the far denser M2 copy adds the rest of
* Vdsat(M1) and a margin near 0.14 V. M1 needs that margin, since its output conductance rises steeply in its
* knee while M2 at 7.5 uA has only about eight times as much source admittance.
XMN4 level bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 1.25 uA
XMP4 level level vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ M1 density at 1.25 uA, so its gate sits at V1
XMP7 cascode level vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=2 ad=1.088 as=1.088 pd=8.37 ps=8.37 $ M1 at half its density
XMP8 bpd bpd cascode vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ 37 times M2's current per square
XMN8 bpd bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit

* BLEED REPLICA
* One finger of the bleed with 13 units of its resistor in series, where the bleed has two in parallel,
* so each bleed carries exactly 26 bias units at every corner.
XMN9 feed bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 1.25 uA
XMP9 feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ a mirror of its own with long devices, since the bleed copies its flicker noise 26 times
XMP10 bleedd feed vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ feeds the replica
XMN10 bleedd bleedd replica vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of the bleed
XRR1 replica replica1 vss sky130_fd_pr__res_high_po w=0.35 l=36 $ 37 kOhm units of the bleed resistor
XRR2 replica1 replica2 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR3 replica2 replica3 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR4 replica3 replica4 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR5 replica4 replica5 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR6 replica5 replica6 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR7 replica6 replica7 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR8 replica7 replica8 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR9 replica8 replica9 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR10 replica9 replica10 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR11 replica10 replica11 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR12 replica11 replica12 vss sky130_fd_pr__res_high_po w=0.35 l=36
XRR13 replica12 vss vss sky130_fd_pr__res_high_po w=0.35 l=36

* INPUT LEVEL REPLICA
XMP5 lvl lvl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ M1 density at 2.5 uA of sink plus 2 uA of resistor replica
XMN5 lvl bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XMN6 lvl bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit

* FEEDBACK AND SHAPER REFERENCES
XMP6 ifb ifb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 nA in weak inversion, copied 1:1 into Mr
XMN7 ish ish vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=1.305 as=1.305 pd=11.61 ps=11.61 $ 2 uA, copied into the resistor replica and the output diode; large for low flicker noise

* BIAS LINE FILTERS
* Every line that sets a current in the signal path is low-passed at 10 to 50 kHz, since the reference diodes' noise is copied with gain.
XRN1 iamp vdd bn1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt keeps it in triode at ss, where a standard device nearly turns off
XRN2 bn1 vdd bn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN3 bn2 vdd bn3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRN4 bn3 vdd bn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCN vss bn vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 3.4 pF gate capacitor
XRS1 ish vdd bs1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt keeps it in triode at ss, where a standard device nearly turns off
XRS2 bs1 vdd bs2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRS3 bs2 vdd bs3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRS4 bs3 vdd bs vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCS1 vss bs vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 13.8 pF in two, since this line sets the output-side gate of Ri
XCS2 vss bs vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRP1 bpd vss bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ PMOS, since bp starts at vdd, where an NMOS with its gate at vdd is off, and rests at 0.85 V or more
XRP2 bp1 vss bp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP3 bp2 vss bp3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRP4 bp3 vss bp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The bp capacitor goes to vdd, so bp rises with the supply and both PMOS cascodes stay off until the
* bias current pulls it down. The CSA input then reaches V1 from below, through the fast side of Mf.
XCP vdd bp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ near depletion at 0.6 to 0.9 V, so 1.8 to 2.7 pF; a cascode gate needs no more
XRC1 bcd vss bc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lvt, since a standard PMOS with 1 V of drive is barely on and the line would take milliseconds to charge
XRC2 bc1 vss bc2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRC3 bc2 vss bc3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRC4 bc3 vss bc vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The bc capacitor also goes to vdd, so the NMOS cascodes conduct from the start and hold both outputs
* low while the PMOS cascodes are off. Otherwise the CSA output floats up at ff and lifts the input above V1.
XCC vdd bc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS gate capacitor
XRB1 bleedd vss bleed1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ PMOS, since the line sits near 1.2 V where an NMOS with its gate at vdd is barely on at ss
XRB2 bleed1 vss bleed2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRB3 bleed2 vss bleed3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRB4 bleed3 vss bleed4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRB5 bleed4 vss bleed5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRB6 bleed5 vss bleed6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRB7 bleed6 vss bleed7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRB8 bleed7 vss bleed vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The bleed capacitor goes to vdd, so both bleeds start above their final current and V1 rises to its
* level during start-up. The well sits on the line and the gate on vdd, so the device is in accumulation.
XCB bleed vdd bleed bleed sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 6.6 pF in accumulation

* ESTIMATED WIRE LOADS
Cw1 bn vss 10f
Cw2 lvl vss 20f
Cw3 bp vss 10f
Cw4 bc vss 10f
Cw5 bleed vss 10f
.ends
