# CEDRA

CEDRA is a SKY130 hard macro for one readout channel of a silicon strip tracker. A charge-sensitive amplifier (CSA) integrates the charge of a strip of up to 2 pF, a first-order CR-RC shaper turns its step into a pulse of about 260 ns peaking time, and a continuous-time discriminator compares the pulse with a threshold and drives the hit bit. A 6-bit current DAC moves the shaper baseline so that every channel of a chip fires at the same charge after production trim. Every block is a hand-written SPICE subcircuit in `cells/`, and the first cut runs as transistors at every corner.

```
               Cf (MIM, 206 fF)
          +-----||-------------+
          +-----[Mf]-----------+
          |                    |
 IN --Rs--+--[ cedra_amp ]-----+ CSA_OUT --+--||(Cd)--+ X --[Rd]--+ S --[ cedra_amp ]--+ SH --[ cedra_disc ]-- HIT
   2 pF            CSA                     +--[Mz]----+           |       shaper      |             |
  (strip)                                                         +--[Ri]-------------+            VTH
                                                                  +--||(Ci)--[Rn]-----+
                                                                  +--< cedra_dac <-- TRIM[5:0]
```

The feedback is the compensated MOS feedback of the plan. Mf, its replica diode Mr and six copies Mz share one gate line and one p-well tied to the CSA output, so the feedback current stays bounded on a large pulse and the copy into the shaper stays exact. Rd and Ri are each two matched lvt PMOS halves, one gate referred to the fixed side and one following the moving side, so the pair stays linear over the shaper's swing.

## Results

From the CI run of 2026-12-23 on a clean clone (`signoff run signoff/cedra.toml`, figures identical in both runs of that day), at ss 1.62 V 0 C, tt 1.8 V 27 C and ff 1.98 V 70 C. No block is drawn yet, so every figure comes from the schematic with estimated wire loads.

| Row | Limit | ss | tt | ff |
|---|---|---|---|---|
| Hit errors at 0, 0.5, 2, 10, 80 fC | 0 | 0 | 0 | 0 |
| Start-up settling (us) | at most 1000 | 887 | 320 | 629 |
| Gain (mV/fC) | 2.55 to 3.45 | 2.72 | 3.00 | 3.24 |
| INL (% of full scale) | at most 2 | 1.02 | 0.54 | 0.35 |
| ENC with 2 pF (e) | at most 600 | 475 | 497 | 554 |
| Peaking time (ns) | 150 to 350 | 277 | 263 | 263 |
| Return 3 us after 80 fC (% of peak) | at most 1 | 0.14 | 0.07 | 0.07 |
| CSA phase margin (deg) | at least 60 | 97 | 99 | 107 |
| Shaper phase margin (deg) | at least 60 | 96 | 94 | 94 |
| DAC span down / up (mV) | at least 32 | 49.7 / 41.8 | 40.2 / 40.4 | 42.6 / 42.9 |
| Smallest DAC step (LSB) | at least 0 | 0.90 | 0.95 | 0.95 |
| Power at 1.8 V (uW) | at most 250 | | 181 | |
| Second 80 fC peak 5 us later (% of the first), our own row | 97 to 103 | 89.3 | 100.0 | 102.5 |
| Output-side gate of Ri (V), our own row | at least 0.05 | 0.09 | 0.49 | 0.94 |

Over 20 mismatch samples at tt, the trimmed offset is at most 0.43 fC against 0.8 fC (0.23 to 5.5 fC before trim), the smallest DAC step is 0.86 LSB, and the gain spread is 0.83 % against the 1 % stretch row. The 300 e stretch row is missed. The row model_agreement has no bench yet, and our own row repeat_80fc is missed at ss. The run ends in SIGNOFF OPEN, and signoff/pending lists every open item with its reason.

## Commands

The main job sets up a fresh machine and runs the channel at typical. It prints the figures of every bench and writes `doc/pulse.png`, the shaper pulses for 5 to 80 fC:

    make channel

The tests of the measurement package and the trim procedure:

    make test

Both commands run `scripts/setup.sh` first, which installs what is missing (ngspice and make from Debian, numpy, pytest and matplotlib from PyPI). The project also needs `signoff`, the sign-off command installed on this machine, and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/cedra.toml` judges every row at every corner, and only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests and the whole signoff run and prints signoff/pending. Its last run took 726 s of wall time on 8 cores, on a clean clone with an empty HOME (468 s in the run before, with the same figures).

Longer runs are make targets whose results are committed: `make dcop` writes the operating point and headroom at the three corners and both crossings to `doc/operating_point.md`, and `make linearity-codes` writes the gain and INL at codes 0, 32 and 63 to `doc/linearity_codes.md`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | One subcircuit a file. Signoff lists the leaf cells, and the benches include the levels cedra_csa, cedra_shaper and cedra_channel. |
| benches | ngspice decks, one for each bench of signoff/cedra.toml, and `sources.inc` with the bench's sources around the channel pins |
| cedra | Python measurements (peak, peaking time, return, INL fit, ENC, DAC steps) and the trim procedure |
| tests | pytest tests, with their own inputs in tests/cases |
| signoff | The locked limits, the project's configuration and the pending list |
| doc | Datasheet, design notes, design review and generated tables |
