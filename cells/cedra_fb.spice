.subckt cedra_fb in out x ifb vdd vss

* FEEDBACK CAPACITOR
* A ring of ten dummy units tied to vss surrounds the two units in the drawing.
XCf1 in out sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83 $ half of Cf, 97.7 fF, so the two units and the 10.4 fF that extraction adds beside them give 206 fF
XCf2 in out sky130_fd_pr__cap_mim_m3_1 w=6.83 l=6.83 $ half of Cf

* GATE LINE
XMp line ifb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies ifb 1:1 into Mr
XMr1 line line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 1 of 8, so Mf carries ifb / 8 and Rf = Ut / 1.25 nA near 21 MOhm
XMr2 line line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 2 of 8
XMr3 line line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 3 of 8
XMr4 line line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 4 of 8
XMr5 line line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 5 of 8
XMr6 line line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 6 of 8
XMr7 line line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 7 of 8
XMr8 line line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit 8 of 8

* BOUNDED FEEDBACK AND ITS COPIES
* The p-well of Mr, Mf and Mz is tied to the CSA output, so the gate line and the well follow it.
XMf in line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit device, narrowest lvt with a model
XMz1 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 1 of Mf
XMz2 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 2 of Mf
XMz3 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 3 of Mf
XMz4 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 4 of Mf
XMz5 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 5 of Mf
XMz6 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 6 of Mf
.ends
