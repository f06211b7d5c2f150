.subckt cedra_shnet out x s sh lift lvl ish ifb vdd vss

* DIFFERENTIATOR CAPACITOR
XCd1 x out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 1 of Cd = 6 Cf
XCd2 x out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 2 of Cd = 6 Cf
XCd3 x out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 3 of Cd = 6 Cf
XCd4 x out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 4 of Cd = 6 Cf
XCd5 x out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 5 of Cd = 6 Cf
XCd6 x out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 6 of Cd = 6 Cf

* RESISTOR REPLICA
XMrep replica replica lvl lvl sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=16 ad=2.513 as=2.513 pd=22.36 ps=22.36 $ saturated at 2 uA, sets the overdrive of every half near 0.21 V, which leaves its sink 62 mV at ss (make dcop)
XNrep replica ish vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=8 ad=1.305 as=1.305 pd=11.61 ps=11.61 $ copies ish, large because its flicker noise moves Ri

* GATE LINE FILTER
* The line carries no DC current, so a MOS resistor near 1 MOhm and 3.4 pF keep the replica's noise out of Ri.
XRg1 replica vdd gate1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode
XRg2 gate1 vdd gate2 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg3 gate2 vdd gate3 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRg4 gate3 vdd gate vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCg vss gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gate capacitor

* RD HALVES
XMrd1 x gate s lvl sky130_fd_pr__pfet_01v8_lvt w=3.43 l=8 ad=0.99 as=0.99 pd=7.44 ps=7.44 $ gate referred to the fixed side; 3.43 um sets Rd near 140 kOhm at tt, which keeps the peaking at 1 fC and at 80 fC over 20 ns inside its limits
XMrd2 x xgate s lvl sky130_fd_pr__pfet_01v8_lvt w=3.43 l=8 ad=0.99 as=0.99 pd=7.44 ps=7.44 $ gate follows X through Cc, sized as the fixed half
XCc1 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 1 of Cc, 2.06 pF, so the coupled gate follows 93 % of X against its own gate load and the hold line
XCc2 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc3 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc4 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc5 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc6 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc7 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc8 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc9 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCc10 xgate x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* COUPLED GATE LEVEL
* Mrestore ties the coupled gate to the replica. Its gate line sits a diode drop (Mhold at Ihold) above
* the coupled gate and is carried along by Chold, so when X falls, even below ground at ss, Mrestore passes
* no more than Ihold, while at rest it is Ut / (2 Ihold), near 13 MOhm, which keeps R Cc near 30 us.
* Ihold returns through Mrestore and holds the coupled gate Ut ln 2 above the replica.
XPhold1 holdsource ifb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series at a tenth of the ifb diode's W/L and at its width, so Ihold is near 1 nA
XPhold2 hold ifb holdsource vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNhold hold hold xgate xgate sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion at Ihold, 16 um2 so that its mismatch with Mrestore moves Rd by under 0.5 %; both in a p-well on the coupled gate, so their threshold does not fall with it
XNrestore replica hold xgate xgate sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XChold1 hold xgate sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 1 of Chold, 0.41 pF, beside the gate-to-well capacitance of both devices
XChold2 hold xgate sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ unit 2 of Chold

* RI HALVES
* Ri returns to LIFT, which Rlift holds one pre-shift above SH. Ri carries no DC current, so it stays
* at its linear point at every code, and a current noise at LIFT reaches S only through Rlift / Ri.
XMri1 lift gate s lvl sky130_fd_pr__pfet_01v8_lvt w=1.95 l=8 ad=0.57 as=0.57 pd=4.48 ps=4.48 $ 1.95 um sets Ri near 288 kOhm at tt, so that with Rlift Ri Ci = Rd Cd
XMri2 lift shgate s lvl sky130_fd_pr__pfet_01v8_lvt w=1.95 l=8 ad=0.57 as=0.57 pd=4.48 ps=4.48 $ gate follows LIFT, sized as the fixed half
XMdio shgate shgate lift lift sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short, so the follower tracks within 15 ns; 0.3 of the replica current per W/L lifts its gate by 0.45 Vov
XNdio shgate ish vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ half of ish, large for low flicker noise

* LIFT RESISTOR
XRlift lift sh vss sky130_fd_pr__res_high_po w=0.35 l=24.5 $ 25 kOhm, 8 % of Ri's total, which sets the share of LIFT's noise that reaches S

* DIODE FEED
* A PMOS copy of the diode's sink feeds LIFT, so that current does not cross Rlift.
XNfeed feed ish vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=4 ad=1.45 as=1.45 pd=11.45 ps=11.45 $ same as the diode's sink
XPfeed feed feed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPlift lift feed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA into LIFT

* INTEGRATOR CAPACITOR AND NULLING RESISTOR
XCi1 s null sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96 $ unit 1 of Ci, 4 x 133 fF centres the gain near 2.96 mV/fC at tt
XCi2 s null sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96 $ unit 2 of Ci, 4 x 133 fF centres the gain near 2.96 mV/fC at tt
XCi3 s null sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96 $ unit 3 of Ci, 4 x 133 fF centres the gain near 2.96 mV/fC at tt
XCi4 s null sky130_fd_pr__cap_mim_m3_1 w=7.96 l=7.96 $ unit 4 of Ci, 4 x 133 fF centres the gain near 2.96 mV/fC at tt
XRn null sh vss sky130_fd_pr__res_high_po w=0.35 l=3.5 $ near 2 / gm of M1, moves the zero of Ci into the left half plane

* OUTPUT LOAD
XCl sh vss sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 $ 6 pF sets the shaper crossover near 5 MHz, for noise and phase margin

* ESTIMATED WIRE LOADS
Cw1 x vss 10f
Cw2 s vss 10f
Cw3 gate vss 5f
Cw4 xgate vss 10f $ wire and the p-well of Mhold and Mrestore
.ends
