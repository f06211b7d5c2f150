.subckt cedra_fb in out x ifb vdd vss

* FEEDBACK CAPACITOR
XCf in out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ one 10 x 10 um unit, 206 fF

* GATE LINE
XMp line ifb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies ifb 1:1 into Mr
XMr line line out out sky130_fd_pr__nfet_01v8_lvt w=3.36 l=2 nf=4 ad=0.609 as=0.609 pd=5.65 ps=5.65 $ 8 Mf units, so Mf carries ifb / 8 and Rf = Ut / 1.25 nA near 21 MOhm

* BOUNDED FEEDBACK AND ITS COPIES
* The p-well of Mr, Mf and Mz is tied to the CSA output, so the gate line and the well follow it.
XMf in line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit device, narrowest lvt with a model
XMz1 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 1 of Mf
XMz2 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 2 of Mf
XMz3 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 3 of Mf
XMz4 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 4 of Mf
XMz5 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 5 of Mf
XMz6 x line out out sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy 6 of Mf

* ESTIMATED WIRE LOADS
Cw1 in vss 10f
Cw2 line vss 5f
.ends
