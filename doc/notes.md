# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix that stands in the cells now. Figures come from `signoff sim` runs of the schematic at the corner named.

## Amplifier and bias

- **M4 in triode at typical.** The NMOS cascode diode had the same density as the source units, so bc equalled bn and M4 sat at Vds = 66 mV. We gave the cascode diode a W/L of 0.42/18, which puts bc near Vgs(M3) plus 0.3 V.
- **CSA input device out of saturation at ss 1.62 V 0 C.** The PMOS cascode gate came from a plain diode, so Vsd(M1) shrank at the slow corner and the CSA lost loop gain. The gain fell to 2.30 mV/fC and the peaking time rose to 375 ns. The cascode gate now sits a poly resistor drop below a copy of V1, so Vsd(M1) is near 0.23 V at every corner. The ss gain returned to 2.72 mV/fC.
- **CSA cascode out of saturation at ff 1.98 V 70 C.** With M1 at 40/0.5 um its Vsg was 0.37 V at ff, which left no room for M1 and M2 between V1 and VDD. The CSA loop gain fell to 21, and the small pulses lost gain, so the ENC rose to 776 e and the INL to 1.9 %. M1 is now 80/1 um (Vsg 0.58 V at tt, 0.43 V at ff, the same gm) and M2 is 80/0.5 um.
- **Start-up at ss took 1.5 ms.** During the supply ramp the CSA input followed its output upward through the feedback device, which conducts freely in that direction, and then had to come down through the bounded current (0.5 nA into 2.5 pF). The bp and DAC gate-line filters also used PMOS resistors that turn off at ss, where those lines sit at 0.45 V and 0.74 V. We raised the feedback bound to 1.25 nA (Mr is now 8 Mf units, Rf near 21 MOhm) and moved those filters to lvt NMOS resistors with their gates at VDD. Start-up now settles in 0.89 ms at ss.
- **Bias lines that never charged.** A standard PMOS resistor with its gate at ground and 1 V on its source is barely on, so the bp line took milliseconds to charge after power-up while the operating point looked correct. Filter resistors are lvt devices chosen per line so that each keeps at least 0.6 V of drive at every corner.

## Shaper network

- **Output-side gate of Ri below ground at ss.** A replica diode on the shaper output at the replica's density puts the gate of Ri's moving half at the output minus Vsg of the replica. At ss 1.62 V 0 C that is about 0 V, the diode's sink leaves saturation and the operating point did not converge. We run the diode at 0.3 of the replica's current per W/L, which lifts that gate by about 0.45 Vov while the pair stays linear, and lowered the pre-shift to 0.13 to 0.18 V. The gate now rests at 0.09 V at ss, with the sink just saturated.
- **Coupled gate of Ri at the replica level.** A first repair held the moving half's gate at the replica level through a coupling capacitor. The pair then has no linear DC path for the pre-shift current and saturated, and the output fell to 0.09 V at every corner. We returned to the diode follower above.
- **Slow output-side follower.** A 20/8 um diode at 0.5 uA had a 130 ns time constant, so Ri's moving half lagged the pulse and the peaking time rose to 340 ns. The diode is now 5/2 um at 1 uA.
- **Weak coupling to Rd's moving half.** A 206 fF coupling capacitor against 140 fF of gate load passed only 60 % of X's swing. Cc is now 1.24 pF.
- **Bleeder on Rd's coupled gate.** We tried a bounded bleeder built like Mf to bring the coupled gate to its level within 0.3 ms of power-up. Its bound held only when the coupled gate rose, so it discharged the gate during every pulse and the INL at typical rose to 2.1 %. The repair that stands is in the start-up section below.
- **Noise far above the plan.** The first channel gave 1010 e at typical. The reference diodes' noise was copied with gain into the amplifiers' sources, the DAC's fixed source ran in weak inversion with full shot noise, and the flicker noise of the 2 uA sinks moved Ri, which carries the pre-shift current. We low-passed every bias line near 20 kHz, moved the fixed source to strong-inversion lvt devices with a filtered gate line, enlarged the sinks to 16/8 um, raised the shaper load to 6 pF and lowered the pre-shift. The ENC is now 496 e at typical and 554 e at ff.

## Start-up and the coupled gate

Figures in this section come from `signoff sim` runs of the schematic at the corner named, with the startup bench that compares the channel after a supply ramp with its operating point.

- **Coupled gate held its power-up charge.** After the 10 us supply ramp, Rd's coupled gate sat at the level of X (0.91 V at ss_rclow, against 0.12 V from the operating point), because its only DC path was the teraohm pseudo-resistor. Mrd2 was off and Rd doubled, which the review of the first cut measured as a 10 fC peak 24 % low for about a second. The same path made the gate a leakage integrator: 100 fA into it lowered the 80 fC peak at tt from 239 to 175 mV. The coupled gate is now restored to the replica through Mrestore, a MOS whose gate line rides a diode drop above the coupled gate, so it passes at most Ihold (1.1 nA) when X falls and is near 13 MOhm at rest. 100 fA now moves the peak by under 0.001 % (doc/startup.md).
- **Current sink on the coupled gate.** A first repair held the coupled gate with a PMOS diode follower on X and an NMOS sink. At ss that gate rests near 0.1 V and falls to about -0.12 V on 80 fC, where the sink's channel reversed and clamped it. The INL rose to 3.0 % at ss and 4.0 % at ss_rclow, and the ss gain fell to 2.48 mV/fC. Its 28 nA also left X, which put X 4 mV below the CSA input, so Mz and Mf saw different Vds in the slow recovery and the return at 3 us rose from 0.07 to 0.26 % at tt. Nothing on the coupled gate now sinks or sources more than Ihold, and no DC current crosses Rd.
- **Coupled gate 20 mV high.** Ihold returns through Mrestore, which holds the coupled gate Ut ln 2 above the replica, so Rd rose and the gain at tt fell from 3.005 to 2.942 mV/fC, with the peaking time at 269 ns. Both Rd halves are now 2.6 um wide, and the 80 fC pulse at tt peaks at 239.7 mV after 263 ns, against 239.2 mV and 263 ns in the first cut.
- **Restore threshold fell with the coupled gate.** With Mhold and Mrestore on the substrate, their threshold fell as the coupled gate went below ground on 80 fC, so about 2 fC flowed into it in the first microsecond, and the added load cut the coupling to X from 0.93 to 0.915. The INL at ss_rclow and code 63 rose from 1.93 to 2.12 %. Both devices now sit in a p-well on the coupled gate, Cc is ten units, and that INL is 1.83 % (doc/linearity_codes.md).
- **Copy current six times high.** Eight 0.5/4 um PMOS in series, meant to copy the 10 nA ifb diode (2/4 um) at 0.31 nA, gave 2.1 nA, because the narrow devices have a lower threshold and the copy runs in weak inversion. Ihold now comes from two 2/20 um devices at the diode's width and is 1.08 to 1.10 nA at the five corners.
- **CSA input pulled above V1 during the ramp.** The bp filter capacitor went to vss, so bp started at 0 V and the PMOS cascodes conducted while the NMOS source bias was still low. The CSA output rose to 1.6 V, pulled the input to 1.25 V through Mf's fast direction, and the input then came down through the bounded 1.25 nA. Start-up at ss_rclow took 926 us. The bp capacitor now goes to vdd. At ff the output still floated up while both cascodes were off and lifted the input to 1.69 V (V1 is 1.55 V), so the bc capacitor goes to vdd as well. The input now peaks at 1.13 V at ff and reaches V1 from below.
- **PMOS gate capacitors near depletion.** With 0.6 to 0.9 V across it, the 40/20 um PMOS capacitor on bp gives 1.8 to 2.7 pF, not the 6.9 pF of the NMOS one it replaced. The line only sets a cascode gate, and bp's share of the output noise power stays near 0.03 %.
- **Slow bias lines at ff.** bp and the DAC's gate line start at vdd and come down through lvt NMOS filter resistors whose gates sit at vdd, so each starts near cut-off. At ff the baseline is last more than 1 mV off after about 627 us, against 335 us at tt. That is inside the 1000 us limit, and we left the filters as they are.
- **Startup bench read a dead shaper as settled.** With the shaper's source bias tied to vss, the channel from its operating point is as dead as after the ramp, so the comparison alone found both equal within 0.2 %. The bench now refuses to call a channel settled whose operating point gives a 10 fC peak under 15 mV, half the nominal, and that copy reads 2000 us, the end of its record.

## Trim path and the amplifier's load

The trim path used to put its pre-shift and DAC current into S, through Ri, so it made 40 to 44 % of the output noise power and moved Ri's operating point with the code. Ri now returns to LIFT, which Rlift (25 kOhm of poly) holds one pre-shift above SH, and every DC current of the trim path enters or leaves LIFT. A current noise at LIFT reaches the output with the transimpedance Rlift, flat down to DC, rather than Ri's. The aims were ENC at most 450 e at the worst corner and code, and a gain within 2.60 to 3.40 mV/fC at every corner and code. Each attempt below was run with the noise and linearity benches at codes 0, 32 and 63.

| Attempt | Trim path's share of output noise power | ENC (e) | Gain (mV/fC) |
|---|---|---|---|
| Fixed source into S (before) | 43 % at tt, 45 % at ff_rchigh | 498 tt, 604 to 641 ff_rchigh | 2.59 to 3.52 |
| LIFT, source copying its diode 4:1 through a gate filter | 53 % at tt | 519 tt | not run |
| LIFT, 1:1 source with no filter | 25 % at tt | 410 tt | not run |
| As above, full-scale return copied 1:1 | 16 % at tt, 19 % at ff_rchigh | 374 tt, 439 ff_rchigh | 2.59 to 3.22 |
| As above, with the bleed in the amplifier | 19 to 20 % at tt, 22 to 23 % at ff_rchigh | 334 tt, 384 to 392 ff_rchigh | 2.63 to 3.29 |

The last row is the design as it stands. The ENC and gain aims are met, and the trim path's share stays above our own 10 % row, so that row is listed in signoff/pending. The share rose in the last row only because the amplifier's noise fell.

- **Filter kT/C on the source's gate.** A noise voltage on the pre-shift source's gate reaches SH with a gain of 2 P / Vov, about 5, down to DC. A gate filter of a few pF therefore put its kT/C straight into the band and gave 25 % of the output noise power alone. The source now copies its diode 1:1 with no filter.
- **Full-scale return with gain.** The PMOS copy that returns the DAC's full scale to LIFT first copied 21 units into a diode and scaled it up ninefold, which copied the units' noise with gain (10 % of the power). It now copies all 189 units 1:1.
- **Mirror ratios off by the width bins.** The return copies first had other finger widths than their diodes and ran 9 % high and 33 % low, which put 2.3 uA of net current into the shaper output and moved S 4.7 mV below V1. Every copy now has its diode's finger width, since the models are binned by width, and S sits within 1.3 mV of V1.
- **Baseline floor at ss.** With Rlift / Rp near 0.8 the baseline at ss and code 0 came to 0.64 V by hand analysis, under what the shaper's NMOS cascode and the discriminator need. Rlift / Rp is 0.65, and the baseline there is 0.66 V.
- **Source out of saturation on the peak.** LIFT follows 0.93 of the shaper output, so a source at M1's density would leave saturation on 80 fC at ff. The source is 120/4 um at an overdrive near 0.11 V and keeps 0.25 V at rest at ff.
- **Load noise above the input's.** M4 gave 14.6 % of the output noise power against M1's 11.5 %. A bleed NMOS with 18.5 kOhm of poly degeneration takes 32.5 uA at M1's drain, so M2, M3 and M4 carry 7.5 uA and M4 keeps its overdrive. Its gate comes from one finger of the bleed with thirteen resistor units in series, fed from the bias unit, so the bleed is an exact multiple of the unit.
- **Cascode gate on a poly drop.** bp was a poly drop below a copy of V1, so the CSA's M2 had -30 mV of margin at ff_rchigh. bp now comes from a copy of M1 at half its density with a narrow copy of M2 above it, and M2 keeps 65 mV there.
- **Stale fault patch.** The patch of the fault shaper_bias_grounded still named the shaper's ports before ifb was added, so `git apply --check` refused it. It now names the ports as they stand.

## Kit and simulator

- **No model for a 0.42 um finger.** An nfet_01v8_lvt of W = 8.4 um with nf = 20 gave "could not find a valid modelname", since each finger sits on the bin edge. Mr first used 0.84 um fingers, but the models are binned by width, so that Mr was not eight Mf units. It is now eight separate 0.42 um units (nf = 1), which find their model as Mf does.
- **NaN operating point at ss.** An nfet_01v8 of 0.42/20 um gives NaN near Vds = 0 at ss 0 C. Long resistors use W = 0.5 um.
- **Corner shift scales with width.** The kit scales its corner threshold shift by each device's width, so ratioed devices of unequal width drift apart over corners. The discriminator's offset moved by 1 mV until every ratioed device there became a repeated unit.
- **A missed row of our own stopped the main job.** `signoff sim` exits with 1 when any row is missed, so `make channel` stopped before its plot once trim_noise_share was added. scripts/channel.py now reads the run with the same check as the tables and lists the missed rows.
- **A row's spread was not parsed.** A row judged at three codes prints its spread after its worst value, which scripts/crossings.py refused. It now checks that the worst value is an end of the spread and that the count outside agrees with the verdict.
- **The compiled model vanished.** We started `make dcop`, `make crossings` and `make startup-runs` at once, each rebuilt build/model/cedra_chain.osdi, and every run then found no file, so all three stopped. We build the model once with `make model` before starting such targets side by side.
- **Bench faults.** The strip source's AC value swamped both Tian runs until the loop bench silenced it, and a vector defined before the first analysis in the DAC bench was not visible inside the loop.

## Discriminator

- **Delay of 300 ns at 2 fC.** With a plain mirror load the first stage's time constant was near 375 ns. One output unit of the mirror is now diode-connected, which sets the first-stage gain near 12 and the delay near 95 ns.
- **Metastable operating point under mismatch.** When the idle input fell inside a sample's hysteresis band, the solver could land on the unstable point. The block bench now starts 10 mV below the baseline.

## Trim DAC

- **PMOS-only steering failed at ss.** With S below 1.1 V the switch's body effect raised its threshold above V(S), and full scale fell from 245 nA to 6 nA. Each bit now uses a transmission gate to S and an NMOS dump switch.
- **Short 31 to 32 step.** With NMOS-only steering the bit-5 switch dropped 90 mV more than the others, a 4 % short step. The transmission gate fixed it.
- **Inverter leakage at ff 70 C.** Drivers of L = 0.15 um leaked 0.12 uA. They are now L = 0.5 um.
- **Pre-shift lost at ss.** Strong-inversion standard PMOS sources needed Vsg near 1.2 V at ss, which pushed the reference sinks into triode, and the pre-shift vanished. The fixed sources are lvt devices.

## Trim procedure

- **Samples that fire with no charge.** Seven of twenty samples fire at rest at mid code, so a charge search over 0 to 16 fC had no edge. The search spans -16 to 16 fC, and with a negative charge a sample counts as firing only while its hit stays high through the dip.
- **Code on the trip point.** Taking the lowest code that fires at 1 fC could place the baseline on the discriminator's trip point, where the channel fires at rest. The search keeps the highest code that stays quiet at 1 fC.
- **Mismatch draw changed by the simulator mode.** The kit draws different mismatch under ngbehavior=hsa, so the trim session sets the same options as signoff's own decks.

## Layout of the core

We draw cedra_amp and cedra_fb with layout/cedra_amp.tcl and layout/cedra_fb.tcl, which place the kit's generators in batch Magic and wire them in plain paint. `signoff run signoff/cedra_core.toml --only drc,lvs,pex` on 2026-12-23 gave the figures below.

| Cell | Size | Area | Wiring capacitance | DRC | LVS |
|---|---|---|---|---|---|
| cedra_amp | 36.0 x 37.0 um | 1330 um2 | 217.7 fF | clean | 7 devices and 8 ports match |
| cedra_fb | 62.3 x 34.1 um | 2124 um2 | 123.8 fF | clean | 18 devices and 6 ports match |

- **Cf as two units in a ring of dummies.** The kit's MIM generator wires an array only along its columns (tconnect and bconnect join the units of a column when ny is above 1), and two generated frames side by side fail capm.2a and met4.2. We generate one 4 x 3 array with neither connection and take the two middle units of the middle row as Cf. The ten dummies short their plates on metal4, join on metal3 around the ring and go to vss. Cf's plates leave the ring on metal4 in the channels between units.
- **Cf read high after extraction.** Two 7.02 um units give the 206 fF of the former 10 x 10 um unit, but extraction adds 10.4 fF between in and out beside them, which would have lowered the gain by 5 % and left ff_rchigh under 2.55 mV/fC. The units are now 6.83 um, so the drawn and extracted Cf together come back to 206 fF. `signoff sim` of the linearity bench at ff_rchigh on the extracted core on 2026-12-23 then gives 2.625 to 2.670 mV/fC over the three codes, against 2.627 to 2.673 on the schematic.
- **Mr's fingers.** Mr was four 0.84 um fingers while Mf is one 0.42 um finger. It is now eight separate Mf units in the interdigitated row (dummy, Mr 1 to 4, Mz 1 to 3, Mf, Mz 4 to 6, Mr 5 to 8, dummy), and the gain at tt moved by under 0.01 %.
- **Mf's gate contact.** Mf is generated with no gate contact, and one mcon drawn in its own step joins its gate to the line, so the planted fault mf_gate_contact finds no second path.
- **Crowded corners on the resistor ring.** Contact rows on all four sides of a resistor's guard ring (`viagl`, `viagr`, `viagt` and `viagb` at 100) put corner contacts too close together, and Magic found 12 errors (mcon.2 and met1.1). A ring needs its contact row on one side only, and the resistors use the bottom row.
- **Folded bleed resistors read high.** We first drew each 36 um bleed resistor as two 18 um segments joined in metal. LVS merged them and passed, but every segment carries its own contact head, so each resistor extracted about 2.7 % above a 36 um replica unit and the bleed no longer carried exactly 26 bias units. Each bleed resistor is now a two-finger snake from the generator, with the single pair of heads of a replica unit.
- **Snake length.** A snake of two 17.5 um fingers, which the generator counts as 36 um, extracted as 30.97 um, because the generator's finger length includes the heads. A generator length of 20.01 um extracts as 35.99 um.
- **Snake lengths off grid.** Generator lengths of 20.005 and 20.015 um extracted as 36.155 and 36.175 um, 0.2 um long, because half a finger lands off the 10 nm grid. We use lengths in whole multiples of 10 nm.
- **The MIM array's frame.** The FIXED_BBOX of a generated MIM array is that of its last unit, not of the array, so the script reads the array's size from `select bbox` of the placed instance.
- **The CSA input's own capacitance.** The net `in` carries 17.3 fF in cedra_amp, almost all of it the fringe of M1's own fingers, and 4.7 fF to vss in cedra_fb. Both are small beside the 2 pF strip.
- **Device names lost in the noise table.** With the core extracted, M1 and M4 become one device a finger under extraction's own names, so the noise table's leading devices lost M1, which makes 22 % of the output noise power, and showed Mf as x16. `make noise-table` now runs on the schematic, and the signoff run judges the ENC on the extracted core (392 e at worst, against 392 e on the schematic).
- **Device margins on drawn cells.** The dcop bench read the margins of cedra_amp and cedra_fb by instance name, which extraction renumbers. It now reads their labelled nets (d1, d4, sb and line), and the margins bench, which `make dcop` runs on the schematic, reads their devices.


## Peaking time at both charges

The pulse bench judged the peaking time at 80 fC only, where it is shortest. At 1 fC the fixed-gate halves of Rd and Ri stay in triode and the pulse is slower, 357 ns at ff_rchigh against the 350 ns limit. The bench now prints the peaking time at 1 fC and at 80 fC under one name. Figures come from `signoff sim` of the pulse bench with the core extracted, on 2026-12-23 (before) and 2026-12-24 (after).

| Corner | 1 fC before / after (ns) | 80 fC before / after (ns) |
|---|---|---|
| tt | 295 / 269 | 245 / 225 |
| ss | 305 / 277 | 257 / 233 |
| ss_rclow | 249 / 227 | 191 / 177 |
| ff | 293 / 269 | 255 / 233 |
| ff_rchigh | 357 / 327 | 321 / 293 |

- **A 10 % cut was too small.** With Rd and Ri about 8 % lower, 1 fC at ff_rchigh only fell from 357 to 341 ns, since about 150 ns of the peaking time comes from the CSA's rise and the shaper's own bandwidth and does not scale with the time constants. Rd's halves are now 3.43 um wide and Ri's 2.00 um, which shortens both time constants by 13.5 % and keeps Rd Cd = Ri Ci within 0.1 %.
- **Width and resistance do not scale one for one.** Rd fell 13.5 % for a 14.6 % wider device, and Ri's MOS part 14.5 % for 15.5 %, because of the models' narrow-width terms. We checked both against the rd_kohm and ri_kohm figures of the dcop bench.
- **Gain lost with the shorter shaping.** The gain fell 1.5 to 2.2 % at every corner, since the fixed delays take a larger share of a shorter pulse. ff_rchigh at code 0 went from 2.625 to 2.578 mV/fC, against 2.55, and the model's gain there read 2.544 mV/fC, so our own model_gain row missed and the Ci fault could catch nothing. Ci's units are now 7.96 um (4 x 133 fF) and Ri's halves 1.95 um, which keeps Ri Ci = Rd Cd (Ri 288.3 kOhm at tt from the dcop bench) and raises the gain by 2.2 %, to 2.633 to 2.682 mV/fC at ff_rchigh and 3.231 to 3.237 at ss_rclow (`signoff sim` of the linearity bench, 2026-12-24). The peaking times moved by under 2 ns.
- **Readers broke on the doubled figure.** `read_figures` refuses a name printed twice, and the crossings reader wanted `_code` copies. The start-up table reads peaking_ns_80fc, and the crossings reader accepts any copy named after the figure.

## Channel model

model/cedra_chain.va holds the chain as nodes and elements, and the model bench takes every parameter from block runs at the corner being judged (python3 -m cedra.model). It then runs the model and the transistor channel at 50 fC, and model_agreement judges the shaper peaks. Figures below come from `signoff sim signoff/cedra.toml model` on 2026-12-24 with the core extracted, at mid code, except the last row's, which come from the signoff run named there. The first two attempts ran before the peaking re-centre above.

| Attempt | Peak error at 50 fC | Where it fails |
|---|---|---|
| 1. Linear amplifiers, Rd and Ri as polynomials from steps read 0.35 to 0.6 us after each step, node capacitances from the netlist only | +0.22 % at tt | A cancellation. The shaper's small-signal gain was 2.7 % low at 100 kHz. |
| 2. Every node's load and the capacitance across Rd and Ri from the network's AC run, LIFT's conductance to the supplies, and SH's load of the DAC and the discriminator | -2.56 % at tt | Small-signal within 0.7 % from 10 kHz to 1.3 MHz and 0.16 % at 5 fC, but the error grows with the charge. |
| 3. The amplifiers' output conductance as a curve from a DC sweep of the output, scaled to its 100 kHz value | tt -2.7 %, ff -3.5 %, ff_rchigh -2.6 % (was -7.0 % at ff) | At ff the CSA sits 0.43 V under vdd, where its output conductance falls from 2.6 to 0.95 uS over the pulse's swing. |
| 4. The resistors' dependence on S's level, the input device's exponential current with the sink's bound, and Rd's channel delay | ss -1.3 %, ss_rclow -2.0 %, tt -3.4 %, ff -4.2 %, ff_rchigh -3.3 % (signoff run of 2026-12-24, after the gain re-centre) | 1 fC agrees exactly at tt, while at 50 fC the channel peaks 20 ns earlier than the model. |

- **Cancelling errors.** The first model agreed at tt only because two errors of 2.7 % cancelled. LIFT carries 0.7 uS to the supplies through the DAC's sources, which lengthens Ri's transimpedance by 1.6 %, and the polynomial's small-signal term was 1 % above the AC conductance. We now weight each step of the polynomial by its own current, and the model's small-signal response is compared with the channel's before any pulse.
- **A negative capacitance across Rd.** The AC run gives -21 fF across Rd at 1 MHz, the delay of its long channel, but +9 fF at 100 MHz. A negative capacitor kicked S the wrong way on the CSA's fast edge. Rd now passes each end's voltage to the other after a first-order delay read from where its conductance falls to half (5.2 ns at tt), and the capacitance across it is what remains.
- **S moves on a large pulse.** The shaper's input falls 19 mV on 50 fC, and the halves of Rd and Ri whose gates are fixed lose up to 14 % of their current with it. The resistor steps now run a second time with S and the swept side 20 mV lower, which gives 6.2 /V for Rd and 4.4 /V for Ri at tt. With it, the model's Rd and Ri currents on the channel's own node voltages come within 3 % and 1 % of the devices' currents.
- **The CSA's current is bounded.** Its cascodes carry 7.4 uA, and an input 25 mV high turns M2 off, so a polynomial in the input missed by 9 %. The model takes the input device's exponential current above the bleed against the fixed sink, which fits the DC sweep within 1.6 %.
- **Model gain at ff_rchigh.** After the peaking re-centre the channel's gain at ff_rchigh was 2.63 mV/fC at 50 fC, and the model read 3 % low, 2.544 mV/fC, under our own model_gain row. The gain re-centre above brings the model to 2.597 mV/fC there.

- **Error grows with the code.** Judged at codes 0, 32 and 63, the error at tt reads 2.8, 3.4 and 4.5 % (signoff run of 2026-12-24). The channel's gain rises by about 2 % from code 0 to 63 as the shaper's output level moves, while every block run sits at mid code, so the model's gain stays within 0.1 %. Block runs at each code's levels would follow it.

The fourth attempt met model_agreement at ss and ss_rclow only. What it lacked was charge, and the fifth attempt below adds it.

| Attempt | Peak error at 50 fC | Where it fails |
|---|---|---|
| 5. Rd and Ri stepped from rest one step a transient, their level read at the step's edge at -10 and -30 mV, a charge polynomial at each end, the DAC sinks' conductance and capacitance a bit, the output conductance read by AC runs along the swing, and pulse runs at 0.5 ns steps (0.25 ns at 1 fC) | 0.04 to 1.15 % over five corners and codes 0, 32 and 63 (model bench by `signoff sim`, five corners, 2026-12-24) | Met. Aim of 1 % missed at ss and ss_rclow (1.04 to 1.15 %, model high). |

The model as it stands gives these figures, each corner from `signoff sim signoff/cedra.toml model --corner C` on 2026-12-24 with the core extracted. The 1 and 80 fC rows and the peaking times are at code 32.

| Corner | 50 fC, codes 0 / 32 / 63 (%) | 1 fC (%) | 80 fC (%) | Gain change 0 to 63 at 1 fC, channel / model (%) | Peaking at 50 fC, channel / model (ns) |
|---|---|---|---|---|---|
| ss | 1.10 / 1.06 / 1.13 | 0.14 | 1.40 | 0.23 / 0.27 | 251.6 / 253.6 |
| ss_rclow | 1.04 / 1.07 / 1.15 | 0.13 | 0.92 | 0.26 / 0.25 | 195.1 / 197.6 |
| tt | 0.42 / 0.04 / 0.10 | 0.27 | 0.65 | 1.01 / 1.14 | 241.6 / 243.1 |
| ff | 0.78 / 0.69 / 0.71 | 0.14 | 2.23 | 1.03 / 1.16 | 243.6 / 243.6 |
| ff_rchigh | 0.24 / 0.46 / 0.25 | 0.18 | 1.41 | 1.39 / 1.42 | 308.1 / 308.6 |

- **Steps that came back.** The resistor bench stepped each size up and back in one transient. A step above +0.1 V pulled Rd's coupled gate down through Mrestore and held it, so every later step met another device. Each step is now its own transient from the operating point, and the reader refuses one taken with either gate more than 2 mV from rest. G/G0 at tt against the step across, from the old bench (build of the fourth attempt) and the new one:

| Step (V) | -0.4 | -0.3 | -0.25 | -0.2 | -0.16 | -0.1 | -0.04 | +0.04 | +0.1 | +0.16 | +0.2 | +0.25 | +0.3 | +0.4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Rd, old |  | 1.542 | 1.319 | 1.158 | 1.067 | 0.995 | 0.986 | 1.046 | 1.133 | 1.248 | 1.341 | 1.473 | 1.633 |  |
| Rd, new | 1.143 | 1.029 | 0.989 | 0.963 | 0.955 | 0.962 | 0.982 | 1.046 | 1.121 | 1.207 | 1.274 | 1.370 | 1.475 | 1.701 |
| Ri, old |  | 1.042 | 0.989 | 0.956 | 0.945 | 0.951 | 0.975 | 1.057 | 1.153 | 1.261 | 1.343 | 1.455 | 1.574 |  |
| Ri, new | 1.185 | 1.039 | 0.987 | 0.954 | 0.943 | 0.950 | 0.975 | 1.057 | 1.153 | 1.261 | 1.342 | 1.453 | 1.571 | 1.822 |

- **The level as a pulse moves it.** A shifted operating point lets Rd's coupled gate follow the replica. With S, X and LIFT shifted together at the step's edge, Rd reads 3.74 and 3.66 /V at tt at -10 and -30 mV, and Ri 4.09 and 4.01 /V. The model takes a square term from the two.
- **Charge at each end.** Each end's current in a step, less its resistive part and the capacitance that the model already holds, integrates to a charge that we fit from the square term up on the side the pulse drives (X below S, LIFT above S). Without it Ri's swap into the channel moved the peak by -2.7 % and Rd's the peaking time by 11.5 ns at tt.
- **A false operating point.** With the fitted polynomials used far outside their steps, ngspice found an operating point of the model with SH at -12 mV and S at 1.59 V. The resistor current now carries on with its end slope beyond the span of its steps, and the level term is held within 0.1 V.
- **Gain over the codes.** The channel's 1 fC gain rises about 1 % from code 0 to 63 at tt and the model's rose 0.2 %. A set bit moves a sink's drain from SH onto LIFT, and its capacitance (up to 45 fF a bit) loads Ri's return at the pulse's frequencies. The DAC run now reads each port's conductance at 100 kHz and capacitance at 1 MHz at every code, and the model takes both a bit.
- **Output conductance along the swing.** The DC curve of the shaper's output missed its AC conductance at code 0 by 11 % at ff_rchigh, since the bias lines' filters hold in a pulse but not in a DC sweep. Each level now gets its own AC run. Up to 0.5 V above mid code the conductance rises twentyfold in the cascode's triode edge, which no polynomial follows, so the runs stop 0.3 V above it, past what 80 fC drives.
- **The time step of the reference.** With 2 ns steps, the 1 fC peak of the transistor channel at ff_rchigh read 2.6265 mV at code 0 and 2.6734 mV at code 32, and with 0.5 ns steps 2.6265 and 2.6373 mV. The MOS resistors and the bias filters sit at zero drain-source voltage, where the kit's charge model kinks. A large step across the kink costs charge, so the gain change from code 0 to 63 read 2.7 % against 1.4 % with 0.25 ns steps. The pulse runs of the model bench are held to 0.5 ns steps, and to 0.25 ns at 1 fC. For the same reason the CSA's AC gain at ff_rchigh flips by 0.6 % between runs whose operating points differ by microvolts.

The swap runs (`make swap-runs`, scripts/swap_run.py, on the model bench runs above) put each model element into the transistor channel in place of its devices at 50 fC and code 32. The resistors' rows without their charge terms are the model before the charge was added.

| Element | tt peak (%) | tt peaking (ns) | ff_rchigh peak (%) | ff_rchigh peaking (ns) |
|---|---|---|---|---|
| Rd | -0.13 | +0.0 | -0.16 | +1.0 |
| Ri | +1.21 | +3.0 | +1.42 | +3.0 |
| CSA amplifier | -0.46 | +0.5 | -0.64 | +1.0 |
| Shaper amplifier | -0.42 | +0.5 | -0.41 | +0.5 |
| Rd and Ri | +0.40 | +2.0 | +0.65 | +3.0 |
| Rd without its charge terms | -0.47 | +11.5 | -0.20 | +10.5 |
| Ri without its charge terms | -2.68 | +9.0 | -1.86 | +9.0 |

Every peaking time holds our aim of 5 ns. Ri misses the aim of 0.5 % in peak at both corners and the CSA amplifier at ff_rchigh. Ri's charge overshoots by 1.2 to 1.4 %, and Ri's LIFT-side charge includes the follower's slewing, which the step runs see with LIFT held by a source. So the whole model's error of 0.04 % at tt still leans on Ri's excess against the amplifiers' deficit. No row judges the swaps, and Ri's charge is the first place to work on for the aim.
