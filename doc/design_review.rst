Design review
=============

The plan of the channel was reviewed before design by readers who had no part in it, working concrete cases by hand. The table keeps each finding that held, in our own terms, with the fix that the cells carry and the test or run that covers it. Findings R1 and R2 came from a second reading of the plan and were checked by simulation. Rows marked open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - D1
     - Cd and Mz ended on node X, which falls by up to 0.38 V when the CSA steps. With an exponential feedback current in Mf and Mz, 10 % of 20 fC and up to 30 % of 80 fC was diverted.
     - Breaks INL and model agreement
     - Mf, Mr and Mz share one p-well tied to the CSA output, with Mr's source on the output, so the gate line and the well follow it and both currents stay bounded.
     - Linearity bench (row inl), ten charges up to 80 fC at every corner. The Mz-well fault is not built yet.
   * - D2
     - A set bit steered current into S, which lowered the baseline, so every code step was -1 LSB.
     - Breaks the DAC rows and the trim
     - NMOS sinks pull current out of S, so the baseline rises with the code.
     - Bench dac prints signed spans and steps. tests/test_measure.py has a reversed staircase that must fail.
   * - D3
     - The feedback gate line with body effect sat near 2 V at ff 1.98 V 70 C, above what the ifb mirror reaches.
     - Breaks the CSA's DC feedback at ff
     - lvt devices in the isolated p-well, so the line is the CSA output plus Vgs(Mr).
     - make dcop prints the line and the mirror's margin at the three corners and both crossings (doc/operating_point.md).
   * - D4
     - Every loss counted, the gain was 2.79 mV/fC at typical and 2.48 at ss.
     - Breaks gain at ss
     - Ci is trimmed so that typical sits between ss and ff.
     - Row gain at every corner. The CI run of 2026-12-23 gives 2.72, 3.00 and 3.24 mV/fC at ss, tt and ff.
   * - D5
     - Ri carried the pre-shift with a gate set for zero drop, so Ri Ci ran 15 to 35 % long and the peak moved with the code.
     - Degrades gain and peaking margin
     - Rd and Ri are each two matched PMOS halves, one gate referred to the fixed side and one to the moving side.
     - make linearity-codes runs the linearity bench at codes 0 and 63 (doc/linearity_codes.md).
   * - D6
     - Ci from S to a single-stage output put a right-half-plane zero near 150 MHz in the shaper loop, and a one-way break would hide it.
     - Breaks shaper phase margin
     - A kit poly resistor in series with Ci and a MIM load at the shaper output. Both loops are broken by two-way injection.
     - Bench loop, rows csa_phase_margin and shaper_phase_margin at every corner.
   * - D7
     - Ten pulses 5 us apart piled up in the CSA, which recovers far slower than the gap.
     - Breaks gain and INL
     - Each charge runs in its own transient from the operating point.
     - Bench linearity.
   * - D8
     - The Rd and Ri replica gate had to sit below ground at ss 1.62 V 0 C.
     - Breaks peaking, return and INL at ss
     - lvt halves in an n-well tied to LVL, ish through an on-chip mirror, and an overdrive near 0.24 V.
     - make dcop prints the replica gate and its sink's margin at ss and both crossings.
   * - D9
     - alterparam needs a reset, which redraws the kit's mismatch, so the trim could compare different channels.
     - Breaks the trimmed offset
     - The code, charge and threshold change by alter on their sources.
     - tests/test_trim.py checks on kit devices that a sample's operating point is equal before and after the search's changes.
   * - D10
     - M1 could not give 0.9 mS at 40 uA with a useful Vsg, and at ff 70 C the shaper clipped at 80 fC.
     - Breaks gain and INL at ff
     - M1 is 80/1 um in moderate inversion (Vsg 0.43 V at ff), with a pre-shift near 0.18 V at ff.
     - make dcop, and the pulse and linearity rows at ff.
   * - D11
     - The noise budget missed the shaper amplifier and gave Ri the wrong weighting.
     - Degrades margin, loses the stretch
     - Bias lines filtered, a strong-inversion pre-shift source, a 6 pF shaper load.
     - Bench noise, rows enc and enc_stretch.
   * - D12
     - One Mz unit of six left out is a 17 % copy error, which leaves the return under 1 % and goes uncaught.
     - Breaks the fault check
     - The planted fault ties Mz's p-well to ground instead.
     - Not built yet, listed in signoff/pending.
   * - D13
     - The CPU estimate counted the trim at one corner and left out the 20-sample DAC row.
     - Degrades margin on CI's time
     - Budget re-totalled. The first saving is fewer trim transients, never fewer samples or rows.
     - CI's wall time, recorded in the README.
   * - D14
     - Mf, Mz and X were taken as saturated at Ut/Rf with a fixed gate, though their current grows as exp(u/Ut).
     - Breaks gain and INL
     - Covered by the fix of D1.
     - As D1.
   * - R1
     - Mf's bound sets how fast the CSA returns. At 0.52 nA a second 80 fC pulse 5 us later found the output near its floor at ss, and steady 4 fC hits every 5 us (0.8 nA) ran the output into its floor.
     - Breaks the channel at a modest hit rate
     - The bound is now 1.25 nA, which returns 0.8 nA of steady hits. Two 80 fC pulses 5 us apart still overload the CSA, and the specification sets no rate.
     - Our own row repeat_80fc (bench repeat), two 80 fC pulses 5 us apart at every corner. Open at ss (89 %), listed in signoff/pending.
   * - R2
     - The output-side gate of Ri, the shaper output minus Vsg of the replica, needs a voltage below ground at ss 1.62 V 0 C.
     - Breaks the baseline at ss
     - The output-side diode runs at 0.3 of the replica's current per W/L, which lifts that gate by about 0.45 Vov while the pair stays linear, and the pre-shift is lower.
     - Our own row output_gate_level in signoff/cedra.toml holds that gate above 0.05 V at every corner (0.09 V at ss), and make dcop prints its sink's margin.

Review of the first cut
-----------------------

The first transistor cut was then reviewed by simulation, at the crossings of the specification's ranges, under mismatch, by mutation of the measurements, and device by device for noise. Rows F1 to F16 keep its findings in our terms. Rows marked open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - F1
     - After the supply ramp, Rd's coupled gate kept its power-up charge behind the teraohm pseudo-resistor, so a 10 fC charge gave 24 % too little for about a second, and a startup bench that only watched the baseline read a dead shaper as settled.
     - Breaks the startup row's meaning, gain and peaking after power-up
     - Mrestore restores the coupled gate to the replica with a current bounded near Ihold (1.1 nA) when X falls and about 13 MOhm at rest. The startup bench compares the baseline and every 10 fC peak through a 2 ms record with an operating-point run in the same deck.
     - Row startup at five corners. The planted fault shaper_bias_grounded (the shaper's source bias tied to vss) must fail it.
   * - F2
     - The coupled gate's level was set by leakage, so 100 fA into it moved the 80 fC peak by 12.6 % at ss (27 % at tt in our own run).
     - Breaks gain in silicon
     - As F1. The coupled gate's DC path is near 13 MOhm.
     - make startup-runs writes doc/startup.md, with 100 fA each way into the coupled gate at tt and ss_rclow.
   * - F3
     - ENC at ff_rchigh is above 600 e at code 32, and higher at code 63.
     - Breaks enc
     - Ri returns to a node LIFT that a 25 kOhm poly resistor holds one pre-shift above SH, and every DC current of the trim path enters or leaves LIFT, never S. The CSA's NMOS source carries a quarter of M1's current (F4). ENC at ff_rchigh is 384 to 392 e.
     - Row enc at five corners and codes 0, 32 and 63. make noise-table (doc/noise.md).
   * - F4
     - The trim DAC gives 40 to 44 % of the output noise power, and the CSA's NMOS source more than its input device.
     - Degrades enc margin
     - Trim noise at LIFT reaches S through Rlift / (Rlift + Ri) only. A degenerated bleed takes 32.5 uA at M1's drain, so M4 carries 7.5 uA. The trim path still makes 19 to 23 % of the output noise power, against our own 10 %.
     - Our own row trim_noise_share at five corners and three codes, listed in signoff/pending. make noise-table.
   * - F5
     - At ss_rclow and code 0 the gain is 3.458 mV/fC, and the code moves the gain by up to 3.5 %.
     - Breaks gain at a crossing
     - Ri carries no DC current, so the code no longer moves its operating point. The code moves the gain by at most 2.0 % (tt) and the corners stay inside 2.60 to 3.40 mV/fC.
     - Rows gain and inl at five corners and codes 0, 32 and 63 (the linearity bench runs all three).
   * - F6
     - The MIM moves the gain by about 11 % each way, which leaves about 3 % for the code, the transistors and extraction.
     - Degrades gain margin
     - The gain is centred between the cap corners. Cf is drawn about 5 % small, so that its extracted fringe brings it back to 206 fF, and the gain on the extracted core is 2.62 to 3.29 mV/fC over five corners and three codes (signoff run of 2026-12-23).
     - Row gain at five corners and three codes, on the extracted core.
   * - F7
     - The CSA cascode leaves saturation at ff with res high, since its gate is a poly drop below V1.
     - Degrades gain and INL at ff_rchigh
     - bp comes from a copy of M1 at half its density with a copy of M2 above it, so M1 sits in its knee and M2 takes the rest of the stack. The CSA's M2 keeps 65 mV at ff_rchigh.
     - make dcop (doc/operating_point.md), csa_m2_margin_v at seven cases and three codes.
   * - F8
     - Start-up at ss_rclow took 809 to 1017 us over nine seeds, since the CSA input was pulled above V1 during the ramp and came down through Mf's bounded 1.25 nA.
     - Breaks startup under mismatch
     - The bp and bc filter capacitors go to vdd, so the NMOS cascodes hold both outputs low and the PMOS cascodes stay off until the bias current is up. The CSA input reaches V1 from below.
     - Row startup at five corners, and make startup-runs with nine mismatch samples at ss_rclow (doc/startup.md).
   * - F9
     - The linearity bench started at 5 fC, though the row reads 0 to 80 fC.
     - Breaks the inl row's meaning
     - Ten charges from 0.5 to 80 fC.
     - Row inl.
   * - F10
     - Phase margins and the settle time were computed in the decks with no known-answer test, and an all-zero or one-hertz spectrum gave a small ENC.
     - Breaks the checks' honesty
     - Phase margin, repeat ratio and settle time are computed in cedra/measure.py. A spectrum that is zero or does not span 100 Hz to 1 GHz is refused.
     - tests/test_loop.py (a two-pole loop of known margin, a two-stage amplifier broken both ways), tests/test_startup.py, tests/test_measure.py.
   * - F11
     - The datasheet gave figures that no run had made.
     - Degrades the datasheet
     - Every figure in the documents names the run that made it.
     - Reading.
   * - F12
     - The planned Mz-well fault sits in a block that is drawn next, and tying the shared p-well to vss shorts the CSA output.
     - Breaks the fault plan
     - The first circuit fault swaps trim bits 1 and 2 at the DAC's switch drivers. In the drawn feedback cell, the layout fault leaves out the one contact between Mf's gate and the gate line.
     - The planted fault dac_bits_swapped, caught by row dac_monotonic, and the fault mf_gate_contact of signoff/cedra_core.toml, caught by lvs.
   * - F13
     - A fixed pre-shift cannot serve both ends of the shaper's swing over the corners and codes.
     - Breaks gain and INL at the crossings
     - A reference branch carries (vdd - Vsg - Vgs) / Rp, and a 1:1 PMOS copy feeds it into LIFT, so the pre-shift is 0.15 V at ss and 0.30 V at ff_rchigh at code 63. The baseline runs from 0.66 to 1.13 V over the corners and codes.
     - make dcop: shaper_up_room_v (the shaper M2's margin less 80 fC at 3.45 mV/fC) and the NMOS margins at three codes.
   * - F14
     - Row output_gate_level passes while its sink is in triode, and the dcop bench reads devices by instance name.
     - Breaks the headroom checks
     - Our own row output_sink_margin judges the sink's own margin at every code. With the core drawn, the dcop bench reads cedra_amp and cedra_fb at their labelled nets only (d1, d4, sb and line), and their device margins come from the margins bench, which `make dcop` runs on the schematic.
     - Row output_sink_margin at five corners and three codes, on the extracted core. doc/operating_point.md from `make dcop`.
   * - F15
     - One round of work held three architecture changes.
     - Degrades the schedule
     - We take start-up and the checks first, then the trim path's noise and headroom, then the layout.
     - None, a plan item.
   * - F16
     - One Ci unit left out raises the gain by only 14.7 %, so that fault is caught at two corners only.
     - Weakens the fault
     - The Ci fault will paste Ci's unit lines twice, which brings the gain to about 0.68 of nominal at every corner and moves the model's gain parameter.
     - Open, comes with the model.

Review of the start-up repair
-----------------------------

The repair of F1, F2 and F8 changed the linearisation's DC path and the start-up order, so two readers with no part in it broke it in turn. The first took a PMOS follower on X with a current sink on the coupled gate (rows G1 to G5). The second took the design that replaced it, with Mrestore and Mhold (rows H1 to H4). Both worked cases by hand and by schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - G1
     - At ss the coupled gate rests near 0.1 V and falls to about -0.12 V on 80 fC, where the follower's NMOS sink reversed and clamped it. INL 3.0 % at ss and 4.0 % at ss_rclow, gain 2.48 mV/fC at ss.
     - Breaks gain and INL at ss
     - The follower was dropped. Mrestore, whose gate line rides a diode drop above the coupled gate, passes at most Ihold when it falls.
     - Rows gain and inl at five corners.
   * - G2
     - The follower's 28 nA left X, which put X 4 mV below the CSA input, so Mz and Mf saw different Vds and small pulses left a tail of 1.4 % at 3 us at tt.
     - Degrades a margin
     - No DC current crosses Rd now. make dcop prints X against S (x_offset_mv).
     - Row baseline_return, and make dcop (doc/operating_point.md).
   * - G3
     - At ff the CSA output floated up while both cascodes were off and lifted the CSA input to 1.70 V, above V1, so start-up still went through Mf's bounded direction.
     - Degrades the startup margin
     - The bc filter capacitor also goes to vdd, so the NMOS cascodes hold the output low from the start. The input now peaks at 1.13 V at ff and reaches V1 from below. The last 300 us at ff are bp and the DAC's gate line coming down through filters that start near cut-off.
     - Row startup at five corners.
   * - G4
     - The PMOS capacitor on bp gives 1.8 to 2.7 pF, not 6.9 pF.
     - Cosmetic
     - The comment gives the real value. bp only sets a cascode gate.
     - Reading.
   * - G5
     - The follower's Vsg did not match the replica's, by 6 to 12 mV.
     - Cosmetic
     - Gone with the follower.
     - None.
   * - H1
     - At ss_rclow and code 63 the INL read 2.12 %, against 1.93 % before the repair, because Mrestore's threshold fell with the coupled gate and the added load cut the coupling from 0.93 to 0.915.
     - Breaks the INL row at code 63
     - Mhold and Mrestore sit in a p-well on the coupled gate, and Cc is ten units. The INL there is now 1.88 % (1.58 % at code 0).
     - make linearity-codes at five corners (doc/linearity_codes.md). The row at codes 0 and 63 is listed as trim-codes in signoff/pending.
   * - H2
     - At ss_rclow and code 0 the gain is 3.53 mV/fC against 3.45. The spread over corners and codes is wider than the window, which is F13.
     - Breaks the gain row at code 0
     - Open, with F13.
     - make linearity-codes, and trim-codes in signoff/pending.
   * - H3
     - At ff_rchigh and code 63 the ENC is 635 e against 600 e. The restore adds 0.1 % of the output noise power.
     - Breaks the ENC row at code 63
     - Open, with F3 and F4.
     - trim-codes in signoff/pending.
   * - H4
     - doc/crossings.md came from an earlier netlist.
     - Cosmetic
     - make crossings was run again on the cells as they stand.
     - doc/crossings.md.

Review of the trim path at LIFT
-------------------------------

The repair of F3 to F5, F7 and F13 moved Ri's return to LIFT, replaced the fixed pre-shift by a tracking one and added a bleed to the amplifier, so a reader with no part in it broke the proposal before it was simulated (rows J1 to J7). The reader worked cases by hand and with device-level runs of the reference branch and its copies.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - J1
     - The reference branch sets its own current, so Q is 0.22 V at ss rather than the 0.09 V measured at 1 uA. With Rlift / Rp near 0.8 the ss baseline at code 0 fell to 0.64 V, under the 0.65 V that the shaper's NMOS cascode and the discriminator need.
     - Breaks the headroom floor at ss, code 0
     - Rlift / Rp is 0.65. The baseline at ss and code 0 is 0.66 V, and the shaper's M3 keeps 0.20 V there.
     - make dcop at codes 0 and 63.
   * - J2
     - A source copying its diode tenfold copies the branch's noise with gain, and a gate filter adds its own kT/C, which reaches SH with a gain of 2 P / Vov flat down to DC. The filtered copy gave 53 % of the output noise power.
     - Breaks enc as first drawn
     - The source copies its diode 1:1 with no filter, and the full-scale return copies its 189 units 1:1. The trim path's share is 19 to 23 %, listed as our own row.
     - make noise-table, row trim_noise_share.
   * - J3
     - LIFT follows the shaper output, so a source at M1's density leaves saturation on the 80 fC peak at ff, and its output conductance moves the gain.
     - Breaks INL at ff
     - The source is 120/4 um at an overdrive near 0.11 V. Its margin at rest is 0.25 V at ff and 0.28 V at ff_rchigh, and INL at ff is at most 0.45 %.
     - make dcop (preshift_source_margin_v), row inl.
   * - J4
     - A 2 um2 diode against 20 um2 of copies gives about 9 % current sigma, so the pre-shift sigma would be 31 mV against a 43 mV trim span.
     - Breaks offset_trimmed
     - Diode and source are 480 um2 each.
     - Row offset_trimmed over 20 samples.
   * - J5
     - The upward span is 31 LSB, so with Rlift 18 % low at ss_rclow the span came near 32 mV.
     - Degrades the span margin
     - The LSB is three 20 nA units, 1.5 mV at tt.
     - Rows dac_span_down and dac_span_up at five corners.
   * - J6
     - Keeping M4's overdrive at the lower current does not lower its saturation voltage, and keeping its size halves its noise only.
     - Cosmetic
     - M4 keeps its overdrive at 7.5 uA (six units), and the cascode M3 is widened for the lower Vdsat.
     - make noise-table, make dcop.
   * - J7
     - A small replica for the cascode bias has a margin sigma near 9 mV.
     - Degrades margin
     - None yet. The replica devices are 2 to 5 um wide, and the mismatch run does not read the margins.
     - Open, read again with the layout.

Review of the drawn core
------------------------

A reader with no part in the layout broke the drawn core after its first extraction, not before, so its findings (rows K1 to K6) came after the layout's runs rather than ahead of them. The reader ran mutated copies of the layout through DRC, LVS and extraction, 300 seeded DC decks, pulse runs with 8 mismatch samples at tt and 24 at ff_rchigh on the extracted core, schematic pulse runs with five and seven Mz and with Cf at 6.83 and 7.02 um, one 150 us start-up at tt, and the extraction of one lone MIM unit. K5 is by reading and extraction only.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - K1
     - Cf is drawn about 5 % small to take up the 10.4 fF that extraction adds beside it, but a lone 6.83 um unit extracts 4.64 fF between its plates, while the kit's MIM model already holds an edge term near 5.2 fF a unit. If that part is counted twice, the gain on silicon is 4.7 % above the extracted figure, 3.44 mV/fC at ss_rclow and code 63 against 3.45. Only Cf was shrunk, so Cd / Cf is also 5 % off.
     - Degrades gain margin
     - None yet. Cf, Cd and Ci should share one unit and one array with the same dummies, so that their ratios are counts of units however the edge is counted, and the gain is then re-centred. The fixed fringe does not follow the cap corners, which moves Cd / Cf by under 0.2 %.
     - Open, item review-cf-fringe in signoff/pending.
   * - K2
     - Mf is one 0.42 x 2 um unit and sets the pole-zero copy alone. Over 200 DC samples the six Mz against six Mf have a sigma of 16.7 %, and with mismatch on the extracted core the return 3 us after 80 fC reads 0.04 to 0.61 % over 24 samples at ff_rchigh (mean plus three sigma near 0.79 %) against 0.10 % without mismatch.
     - Degrades the baseline_return margin
     - None yet. A unit about four times larger in area would halve the sigma, and a row of our own on the return with 20 samples at ff_rchigh would judge it.
     - Open, item review-mf-mismatch in signoff/pending.
   * - K3
     - The deep n-well ring reaches vdd through one mcon. With that mcon removed, DRC, LVS and extraction all pass, and the well floats with only capacitors on it.
     - Weakens lvs
     - None yet. The ring wants contacts on every side, and a test that each extracted cell holds only its ports and labelled nets.
     - Open, item review-floating-well in signoff/pending.
   * - K4
     - The dcop bench prints the drawn cells' labelled nets, but no row reads them, and the margins bench runs only under `make dcop`. So no CI row judges the drawn devices' margins or the 5 mV condition between V1 of the CSA and of the shaper (0.82 mV at worst).
     - Weakens the headroom checks
     - None yet. Rows of our own on figures from those nets would judge them on the extracted core.
     - Open, item review-drawn-margins in signoff/pending. make dcop on the schematic.
   * - K5
     - No cell places cedra_amp beside cedra_fb, so the wires of in and out between them are not drawn or extracted, and no antenna check sees the route to M1's gate. Inside the cells, in sees 10.4 fF to out and 5.6 fF to d1.
     - Degrades gain and noise margins
     - None yet. cedra_csa drawn as one cell with in kept short and shielded.
     - Open, item review-csa-wiring in signoff/pending.
   * - K6
     - During start-up at tt, in sits 0.55 V below out for a few microseconds, which forward-biases Mf's drain junction into the p-well on out. That junction is also the emitter of a vertical NPN to the deep n-well on vdd, which no netlist holds, since extraction gives the well junctions as capacitors.
     - Degrades the meaning of the startup row
     - None yet. The start-up bench should print the least of in less out at every corner, and a clamp or a model of the junctions would follow.
     - Open, item review-well-forward-bias in signoff/pending.

Review after the core was drawn
-------------------------------

The drawn and extracted channel was reviewed by simulation on a clean clone, and a reader with no part in the plan worked the revised plan's model, datasheet, layout and fault sections by hand and by short runs (rows F17 to F24). Figures in the rows are from the extracted core unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - F17
     - signoff/cedra_core.toml lists the four undrawn cells with an empty layout, so signoff holds the CSA's phase margin on the schematic. With only the drawn cells listed and the loop deck including the other schematics itself, the row is judged on the extracted core.
     - Breaks the core's sign-off
     - None yet. The configuration lists cedra_amp and cedra_fb only, the loop deck includes the undrawn leaf cells, and the row that blames the tool goes.
     - Open, item cedra_core:spec:csa_phase_margin in signoff/pending.
   * - F18
     - Magic counts metal4 over metal3 under a MIM's plate, which capm shields in silicon, so Cf drawn 5 % small to absorb it would put silicon about 5 % above every signed gain.
     - Breaks gain in silicon
     - None yet. Cf is to be drawn at the size whose model gives 206 fF, with each top plate reached by a 0.7 um metal4 strip, and the gain re-centred.
     - Open, item review-cf-fringe in signoff/pending.
   * - F19
     - The pulse bench measured the peaking time at 80 fC only, where it is shortest. At 1 fC it was 357 ns at ff_rchigh.
     - Breaks peaking at ff_rchigh
     - The pulse bench prints the peaking time at 1 fC and at 80 fC under one name. Rd's halves are 3.43 um and Ri's 2.00 um wide, which shortens both time constants by 13.5 % with Rd Cd = Ri Ci kept (doc/notes.md, Peaking time at both charges).
     - Row peaking at five corners, now 177 to 329 ns. tests/test_post.py holds two unequal peaking times so that a swapped or doubled record fails.
   * - F20
     - A cascade of ideal blocks cannot agree within 3 % without the channel's own pulse, since the CSA's closed-loop output resistance sits in series with Rd.
     - Breaks model_agreement, or tempts a fit
     - model/cedra_chain.va holds the chain as nodes and elements, with every parameter from block runs at the corner: the amplifiers' AC run and DC sweeps, single steps of Rd and Ri from rest, DC sweeps of Mf and Mz, the DAC at every code, the discriminator's trips and delay, the network's AC run and the netlist's capacitors.
     - Rows model_agreement and model_gain. The model bench prints the model's CSA output against the channel's at 50, 250 and 1000 ns. tests/test_model_source.py holds the analytic CR-RC peak. model_agreement is met at the five corners and three codes since the repairs of F25 and F26.
   * - F21
     - Ci's unit lines pasted twice repeat the instance names, and ngspice stops, so the fault errors instead of missing a row.
     - Breaks the fault
     - tests/cases/fault_ci_doubled.patch adds a second copy of the four units under new names.
     - Fault ci_doubled must fail spec:model_gain at every corner (caught in the signoff run of 2026-12-24). spec:gain with the patch (`signoff sim` of the linearity bench at tt, 2026-12-24) reads 2.15 to 2.17 mV/fC, against 2.93 to 2.99 without it.
   * - F22
     - With the discriminator's hold sink gated off, every row of the function and pulse benches is met, so no row sees the hysteresis.
     - Weakens the checks
     - The model bench takes the hysteresis from the discriminator's block run at the channel's baseline, and our own row hysteresis holds it within 0.2 to 1.5 mV.
     - Row hysteresis. With the hold sink's gate on vss, `signoff sim` of the model bench at tt on 2026-12-24 reads 0.053 mV and misses it.
   * - F23
     - On a machine whose python3 is Debian's own, make setup stops because pip refuses with externally-managed-environment.
     - Breaks the two-command set-up
     - None yet. The set-up should take numpy, matplotlib and pytest from Debian's packages when pip refuses.
     - Open, item review-debian-python in signoff/pending.
   * - F24
     - Over 20 samples at tt the return 3 us after 80 fC reaches 0.51 %, since one Mf unit sets the pole-zero copy alone.
     - Degrades the return under mismatch
     - None yet. Mf, Mr and Mz are to be sized for margin, weighing input capacitance and feedback noise.
     - Row baseline_return_mismatch (20 samples at tt) and item review-mf-mismatch in signoff/pending.

Review of the model
-------------------

The structural model and its bench were reviewed by simulation on the extracted core at tt, code 32, 50 fC, where the model then peaked 3.4 % low and 20 ns late. One reader put the model's elements one at a time into the transistor channel in place of their devices, and another stepped Rd and Ri from rest, one step a transient. A third reader, with no part in the plan, read the repair against the model and its bench (rows F30 to F33).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - F25
     - The model's Rd and Ri carried the channel's current within 1.7 % but none of the PMOS halves' gate-channel charge, which moves with their overdrive. With the model's Ri in place of its halves the channel's 50 fC peak fell by 2.7 %.
     - Breaks model_agreement at tt, ff and ff_rchigh
     - Each end of Rd and Ri carries a charge polynomial of the voltage across, from the square term up, read from single steps from rest (each port's current less its resistive part, integrated, less the capacitance the model already holds) on the side the pulse drives. The level term comes from S, X and LIFT shifted together at the step's edge, at -10 and -30 mV.
     - model_agreement at five corners and three codes. tests/test_extract.py gives the reader a resistor with a known nonlinear capacitor at each end and gets both charges back. The swap runs at tt and ff_rchigh are in doc/notes.md (Channel model).
   * - F26
     - The resistor bench stepped each size up and back in one transient, and a step above +0.1 V pulled Rd's coupled gate away through Mrestore, so Rd's curve read 1.54 of rest at -0.3 V where a single step gives 1.03.
     - Breaks the model above 50 fC
     - benches/model/resistors.sp takes one step a transient from the operating point, to 0.4 V each way, and prints both gates before each step. The reader refuses a step taken more than 2 mV from rest.
     - tests/test_extract.py feeds the reader a gate displaced by 3 mV either way. Rd's and Ri's curves at tt, old and new, are in doc/notes.md (Channel model).
   * - F27
     - The halves do not rest alike. Ri's follower-side half rests at 127 mV of overdrive against 213 mV for the fixed halves, so Ri's conductance rises to 1.45 of rest at +0.25 V.
     - Degrades INL margin and the large-signal shape
     - None yet. The width ratio against body effect, the follower-side overdrive and the gate area are margin work for after the specification stands.
     - Open, item review-resistor-halves in signoff/pending.
   * - F28
     - Each +0.1 V excursion of X lasting 0.6 us lowers Rd's coupled gate by about 5 mV, so a train of large pulses slowly moves Rd. No bench sends more than two pulses.
     - Degrades the shaping at high rate
     - None yet. A train of 80 fC charges at the repeat bench's rate is to be recorded at tt and ss_rclow, and the datasheet is to state the rate at which the shaping holds.
     - Open, item review-pulse-train in signoff/pending.
   * - F29
     - The model bench and the Ci fault that reruns it take a growing share of CI.
     - Degrades CI's time
     - The model bench stays one command a corner with every code in it, and its pulse records are cut to what each figure reads.
     - The README records CI's time of the last clean-clone run, under 45 minutes.
   * - F30
     - Only 50 fC was compared, while the new terms are nonlinear and the records of the datasheet run from 1 to 80 fC.
     - Breaks the linearity record
     - Steps reach 0.4 V, the level is read at two shifts, the charge polynomials start at the square term, and the bench refuses a run in which the model's Rd or Ri leaves the span of its steps.
     - Own rows model_agreement_1fc and model_agreement_80fc. tests/test_extract.py holds the span refusal.
   * - F31
     - Every block run sat at mid code, so the model's gain was flat over the codes while the channel's rose about 1 %, and the chip-trim record changes the code inside one session.
     - Breaks the trim record
     - One parameter set for all codes. The DAC run reads the conductance and capacitance of LIFT and SH at every code, the model takes them a bit, and the amplifiers' output conductance is read by AC runs along the swing from code 0's baseline upward.
     - Own row model_code_gain_change, the gain change from code 0 to 63 at 1 fC within 0.3 points of the channel's.
   * - F32
     - A single figure at 50 fC has twice passed by errors that cancel.
     - Weakens model_agreement as a check
     - scripts/swap_run.py (make swap-runs) puts the model's Rd, Ri, CSA amplifier and shaper amplifier one at a time into the transistor channel and prints the change of the 50 fC peak and peaking time, with each resistor also without its charge terms.
     - The recorded swap runs at tt and ff_rchigh in doc/notes.md. No row judges them.
   * - F33
     - A later resizing of Rd and Ri would change every curve and charge the model fits after the datasheet's records are made.
     - Degrades the records' life
     - The records are make targets, so they run again after any resizing.
     - The make targets of the records.
