.subckt cedra_amp in out bp bc bn vdd vss

* INPUT AND PMOS CASCODE
XM1 d1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ moderate inversion at 40 uA, gm near 0.47 mS; L = 1 um lifts Vsg to 0.58 V for headroom at ff
XM2 out bp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ half the length of M1, so its Vdsat leaves room at ff 70 C

* NMOS CASCODE AND SOURCE
XM3 out bc d4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ Vdsat near 0.12 V keeps the CSA output stack low
XM4 d4 bn vss vss sky130_fd_pr__nfet_01v8 w=32 l=12 nf=32 ad=4.785 as=4.785 pd=42.57 ps=42.57 $ 32 units of the 1.25 uA bias unit, Vov near 0.37 V keeps gm4 well below gm1 for noise

* ESTIMATED WIRE LOADS
Cw1 d1 vss 5f
Cw2 d4 vss 3f
Cw3 out vss 5f
.ends
