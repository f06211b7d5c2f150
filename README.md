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

The feedback is the compensated MOS feedback of the plan. Mf, its replica diode Mr and six copies Mz share one gate line and one p-well tied to the CSA output, so the feedback current stays bounded on a large pulse and the copy into the shaper stays exact. Rd and Ri are each two matched lvt PMOS halves, one gate referred to the fixed side and one following the moving side, so the pair stays linear over the shaper's swing. Rd's following gate is coupled from X by a capacitor and restored to the resistor replica through Mrestore, a MOS whose gate line rides a diode drop above that gate in the manner of Mf, so it passes at most 1.1 nA on a pulse and settles within tens of microseconds after power-up, whatever leaks into it. The filter capacitors of both cascode lines go to vdd, so after a supply ramp the CSA input reaches its level from below through Mf's fast direction.

## Results

From `signoff run signoff/cedra.toml` on 2026-12-23, at the five corners of the locked limits: ss (1.62 V, 0 C, res and cap high), ss_rclow (ss transistors, 1.62 V, 0 C, res and cap low), tt (1.8 V, 27 C), ff (1.98 V, 70 C, res and cap low) and ff_rchigh (ff transistors, 1.62 V, 70 C, res and cap high). The CI run on a clean clone repeats it. No block is drawn yet, so every figure comes from the schematic with estimated wire loads, and every row is judged at trim code 32.

| Row | Limit | ss | ss_rclow | tt | ff | ff_rchigh |
|---|---|---|---|---|---|---|
| Hit errors at 0, 0.5, 2, 10, 80 fC | 0 | 0 | 0 | 0 | 0 | 0 |
| Start-up settling (us) | at most 1000 | 300 | 420 | 335 | 626 | 458 |
| Gain (mV/fC) | 2.55 to 3.45 | 2.758 | 3.379 | 3.010 | 3.212 | 2.586 |
| INL over 0.5 to 80 fC (% of full scale) | at most 2 | 1.17 | 1.53 | 0.49 | 0.54 | 0.61 |
| ENC with 2 pF (e) | at most 600 | 476 | 444 | 498 | 557 | 604 (missed) |
| Peaking time (ns) | 150 to 350 | 275 | 213 | 263 | 263 | 333 |
| Return 3 us after 80 fC (% of peak) | at most 1 | 0.15 | 0.26 | 0.10 | 0.12 | 0.09 |
| CSA phase margin (deg) | at least 60 | 97 | 100 | 99 | 108 | 105 |
| Shaper phase margin (deg) | at least 60 | 96 | 96 | 94 | 94 | 95 |
| DAC span down / up (mV) | at least 32 | 49.8 / 41.8 | 51.6 / 42.6 | 40.2 / 40.4 | 42.6 / 42.9 | 42.5 / 42.7 |
| Smallest DAC step (LSB) | at least 0 | 0.90 | 0.89 | 0.95 | 0.95 | 0.96 |
| Power at 1.8 V (uW) | at most 250 | | | 181 | | |
| Second 80 fC peak 5 us later (% of the first), our own row | 97 to 103 | 89.2 (missed) | 69.7 (missed) | 99.9 | 102.5 | 102.4 |
| Output-side gate of Ri (V), our own row | at least 0.05 | 0.090 | 0.086 | 0.494 | 0.944 | 0.590 |

Over 20 mismatch samples at tt, the trimmed offset is at most 0.43 fC against 0.8 fC (0.04 to 3.8 fC before trim), the smallest DAC step is 0.89 LSB, and the gain spread is 1.02 %, just over the 1 % stretch row (0.83 % in the first cut, whose netlist drew other samples). The 300 e stretch row is missed. ENC at ff_rchigh is 604 e against 600 e, the row model_agreement has no bench yet, and our own row repeat_80fc is missed at the two slow corners. The run ends in SIGNOFF OPEN, and signoff/pending lists every open item with its reason, among them the rows at codes 0 and 63, which make linearity-codes shows are not all met yet (3.52 mV/fC at ss_rclow and code 0). The two planted faults, trim bits 1 and 2 swapped and the shaper's source bias grounded, are caught by dac_monotonic and startup.

## Commands

The main job sets up a fresh machine and runs the channel at typical. It prints the figures of every bench and writes `doc/pulse.png`, the shaper pulses for 0.5 to 80 fC:

    make channel

The tests of the measurement package and the trim procedure:

    make test

Both commands run `scripts/setup.sh` first, which installs what is missing (ngspice and make from Debian, numpy, pytest and matplotlib from PyPI). The project also needs `signoff`, the sign-off command installed on this machine, and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/cedra.toml` judges every row at every corner, and only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests and the whole signoff run and prints signoff/pending. The whole signoff run takes about 10 minutes on 8 cores.

Longer runs are make targets whose results are committed, each with its generator in `scripts/`:

| Target | Writes | What it runs |
|---|---|---|
| `make dcop` | doc/operating_point.md | Operating point and headroom at the five corners and two more crossings |
| `make linearity-codes` | doc/linearity_codes.md | Gain and INL at codes 0, 32 and 63 at the five corners |
| `make startup-runs` | doc/startup.md | 100 fA into Rd's coupled gate at tt and ss_rclow, and start-up over nine mismatch samples at ss_rclow |
| `make crossings` | doc/crossings.md | Each block's shortest bench at the three crossings that the five corners leave out |

## Layout of the project

| Folder | Contents |
|---|---|
| cells | One subcircuit a file. Signoff lists the leaf cells, and the benches include the levels cedra_csa, cedra_shaper and cedra_channel. |
| benches | ngspice decks, one for each bench of signoff/cedra.toml, and `sources.inc` with the bench's sources around the channel pins |
| cedra | Python measurements (peak, peaking time, return, INL fit, ENC, DAC steps, phase margin, repeat ratio, start-up settling) and the trim procedure |
| tests | pytest tests, with their own inputs and the planted faults' patches in tests/cases |
| signoff | The locked limits, the project's configuration and the pending list |
| doc | Datasheet, design notes, design review and generated tables |
