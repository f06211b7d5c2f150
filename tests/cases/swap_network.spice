* cedra_shnet
.subckt cedra_shnet out x s sh lift lvl ish ifb vdd vss
XCd1 x out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMrd1 x gate s lvl sky130_fd_pr__pfet_01v8_lvt w=3.43 l=8 ad=0.99 as=0.99 pd=7.44 ps=7.44
XMrd2 x xgate s lvl sky130_fd_pr__pfet_01v8_lvt w=3.43 l=8
+ ad=0.99 as=0.99 pd=7.44 ps=7.44
XCc1 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMri1 lift gate s lvl sky130_fd_pr__pfet_01v8_lvt w=1.95 l=8 ad=0.57 as=0.57 pd=4.48 ps=4.48
XMri2 lift shgate s lvl sky130_fd_pr__pfet_01v8_lvt w=1.95 l=8 ad=0.57 as=0.57 pd=4.48 ps=4.48
Cw2 s vss 10f
.ends cedra_shnet

* cedra_other
.subckt cedra_other x s vss
XMrd1 x vss s vss sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends cedra_other
