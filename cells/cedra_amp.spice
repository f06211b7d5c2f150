.subckt cedra_amp in out bp bc bn vdd vss

* INPUT AND PMOS CASCODE
XM1 d1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ moderate inversion at 40 uA, gm near 0.46 mS, Vsg near 0.53 V for up-room
XM2 out bp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61 $ same density as M1, so bp sets Vsd(M1) near 0.25 V

* NMOS CASCODE AND SOURCE
XM3 out bc d4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ Vdsat near 0.12 V keeps the CSA output stack low
XM4 d4 bn vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=32 ad=4.785 as=4.785 pd=42.57 ps=42.57 $ 32 units of the 1.25 uA bias unit, Vov near 0.3 V keeps gm4 well below gm1 for noise

* ESTIMATED WIRE LOADS
Cw1 d1 vss 5f
Cw2 d4 vss 3f
Cw3 out vss 5f
.ends
