.subckt cedra_amp in out bp bc bn bleed vdd vss

* INPUT AND PMOS CASCODE
XM1 d1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=12.325 as=12.325 pd=89.93 ps=89.93 $ moderate inversion at 40 uA, gm near 0.47 mS; L = 1 um lifts Vsg to 0.58 V for headroom at ff
XM2 out bp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=48 ad=35.52 as=35.52 pd=259.2 ps=259.2 $ near weak inversion at 7.5 uA; three times M1's width raises gm + gmb to 0.17 mS, against M1's 20 uS of output conductance

* BLEED
* Most of M1's current leaves at M1's drain, so the cascodes and M4 carry 7.5 uA and M4's noise power falls about fivefold.
XMB d1 bleed sb vss sky130_fd_pr__nfet_01v8_lvt w=52 l=2 nf=26 ad=7.83 as=7.83 pd=61.83 ps=61.83 $ 26 units of the bleed replica, 32.5 uA
XRB1 sb vss vss sky130_fd_pr__res_high_po w=0.35 l=36 $ two 37 kOhm units in parallel; 0.6 V across them keeps the bleed's noise near 4kT/R
XRB2 sb vss vss sky130_fd_pr__res_high_po w=0.35 l=36

* NMOS CASCODE AND SOURCE
XM3 out bc d4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45 $ Vdsat near 0.06 V at 7.5 uA keeps the CSA output stack low
XM4 d4 bn vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 nf=6 ad=1.015 as=1.015 pd=9.03 ps=9.03 $ 6 units of the 1.25 uA bias unit, so Vov stays near 0.37 V at 7.5 uA

* ESTIMATED WIRE LOADS
Cw1 d1 vss 5f
Cw2 d4 vss 3f
Cw3 out vss 5f
Cw4 sb vss 3f
.ends
