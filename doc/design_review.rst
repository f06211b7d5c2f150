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
