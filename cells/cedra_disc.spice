.subckt cedra_disc inp inn hit bn vdd vss

* TAIL
* Every current and load here is a whole number of identical unit devices, one instance each.
* The kit shifts threshold by total width at its corners, so unequal widths give an offset there.
XMtail1 tail bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ eight units, about 3.7 uA
XMtail2 tail bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtail3 tail bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtail4 tail bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtail5 tail bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtail6 tail bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtail7 tail bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMtail8 tail bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26

* INPUT PAIR
XMinp mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion, 40 um2 for matching
XMinn first inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* MIRROR LOAD
* One of the four output units is diode connected. It holds the first-stage gain near 12, so at rest
* the output sits only about 40 mV below the mirror gate and a pulse near threshold resolves quickly.
XMdiode1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion, so the mirror adds little offset
XMdiode2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdiode4 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy1 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy2 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcopy3 first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp first first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GAIN STAGE
XMgain second first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit at a quarter of the branch current
XMsink second bn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one tail unit, an eighth of the tail

* HYSTERESIS
* About 16 nA is steered to the side that holds the present decision, so each trip moves by the hold current over gm.
* The sink is four devices in series because one would carry 70 nA. A single L = 20 um device of this
* width gives no operating point at ss, so L stays at 16 um.
XMhold1 hold bn hold2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold2 hold2 bn hold3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold3 hold3 bn hold4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhold4 hold4 bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMlow first second hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhigh mirror hit hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT INVERTER
XMdown hit second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMup hit second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, since the gain stage rests 0.2 V below the rail

* WIRE LOAD ESTIMATE
XCmirror mirror vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCfirst first vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCsecond second vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
.ends
