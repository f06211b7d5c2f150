.subckt cedra_amp in out bp bc bn bleed vdd vss

* INPUT AND PMOS CASCODE
XM1 d1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ moderate inversion at 40 uA, gm near 0.47 mS; L = 1 um lifts Vsg to 0.58 V for headroom at ff, drawn in one row between shorted dummies
XM2 out bp d1 vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=48 ad=34.8 as=37.7 pd=253.92 ps=275.08 $ near weak inversion at 7.5 uA; three times M1's width raises gm + gmb to 0.17 mS, against M1's 20 uS of output conductance, drawn in two rows of 24

* BLEED
* Most of M1's current leaves at M1's drain, so the cascodes and M4 carry 7.5 uA and M4's noise power falls about fivefold.
XMB d1 bleed sb vss sky130_fd_pr__nfet_01v8_lvt w=52 l=2 nf=26 ad=8.12 as=8.12 pd=64.12 ps=64.12 $ 26 units of the bleed replica, 32.5 uA, drawn in two rows of 13
XRB1 sb vss vss sky130_fd_pr__res_high_po w=0.35 l=36 $ two 37 kOhm units in parallel; 0.6 V across them keeps the bleed's noise near 4kT/R, each drawn as a two-finger snake with the single pair of heads of a replica unit
XRB2 sb vss vss sky130_fd_pr__res_high_po w=0.35 l=36

* NMOS CASCODE AND SOURCE
XM3 out bc d4 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ Vdsat near 0.06 V at 7.5 uA keeps the CSA output stack low
XM4 d4 bn vss vss sky130_fd_pr__nfet_01v8 w=6 l=12 nf=6 ad=0.87 as=1.74 pd=7.74 ps=15.48 $ 6 units of the 1.25 uA bias unit, so Vov stays near 0.37 V at 7.5 uA, drawn in three rows of 2

.ends
