# CEDRA

CEDRA is a SKY130 hard macro for one readout channel of a silicon strip tracker. A charge-sensitive amplifier (CSA) integrates the charge of a strip of up to 2 pF, a first-order CR-RC shaper turns its step into a pulse of about 260 ns peaking time, and a continuous-time discriminator compares the pulse with a threshold and drives the hit bit. A 6-bit current DAC moves the shaper baseline so that every channel of a chip fires at the same charge after production trim. Every block is a hand-written SPICE subcircuit in `cells/`, and the first cut runs as transistors at every corner.

```
               Cf (MIM, 206 fF)
          +-----||-------------+
          +-----[Mf]-----------+
          |                    |
 IN --Rs--+--[ cedra_amp ]-----+ CSA_OUT --+--||(Cd)--+ X --[Rd]--+ S --[ cedra_amp ]--+ SH --[ cedra_disc ]-- HIT
   2 pF            CSA                     +--[Mz]----+           |       shaper      |             |
  (strip)                                                         +--[Ri]--+ LIFT     |            VTH
                                                                  |        +--[Rlift]-+
                                                                  |        +--< cedra_dac <-- TRIM[5:0]
                                                                  +--||(Ci)--[Rn]-----+
```

The feedback is the compensated MOS feedback of the plan. Mf, its replica diode Mr and six copies Mz share one gate line and one p-well tied to the CSA output, so the feedback current stays bounded on a large pulse and the copy into the shaper stays exact. Rd and Ri are each two matched lvt PMOS halves, one gate referred to the fixed side and one following the moving side, so the pair stays linear over the shaper's swing. Rd's following gate is coupled from X by a capacitor and restored to the resistor replica through Mrestore, a MOS whose gate line rides a diode drop above that gate in the manner of Mf, so it passes at most 1.1 nA on a pulse and settles within tens of microseconds after power-up, whatever leaks into it. The filter capacitors of both cascode lines go to vdd, so after a supply ramp the CSA input reaches its level from below through Mf's fast direction.

Ri returns to LIFT rather than to SH. Rlift, 25 kOhm of poly, holds LIFT one pre-shift above SH, and every DC current of the trim path enters or leaves LIFT. These are the pre-shift, which a PMOS diode branch sets so that it tracks the threshold and the temperature, and the DAC's steered and full-scale currents. A current noise at LIFT therefore reaches the output through Rlift, not Ri, and the trim code no longer moves Ri's operating point. Both amplifiers carry only 7.5 uA of their input device's 40 uA in the cascodes and the NMOS source, since a bleed NMOS with poly degeneration takes the rest at the input device's drain, so the source's noise falls about fivefold.

## Results

From `signoff run signoff/cedra.toml` on 2026-12-23, at the five corners of the locked limits: ss (1.62 V, 0 C, res and cap high), ss_rclow (ss transistors, 1.62 V, 0 C, res and cap low), tt (1.8 V, 27 C), ff (1.98 V, 70 C, res and cap low) and ff_rchigh (ff transistors, 1.62 V, 70 C, res and cap high). No block is drawn yet, so every figure comes from the schematic with estimated wire loads. Gain, INL, ENC, the trim path's noise share and the sink margin are judged at trim codes 0, 32 and 63, given in that order. The other rows run at code 32.

| Row | Limit | ss | ss_rclow | tt | ff | ff_rchigh |
|---|---|---|---|---|---|---|
| Hit errors at 0, 0.5, 2, 10, 80 fC | 0 | 0 | 0 | 0 | 0 | 0 |
| Start-up settling (us) | at most 1000 | 320 | 326 | 240 | 200 | 240 |
| Gain (mV/fC) | 2.55 to 3.45 | 2.629 / 2.632 / 2.633 | 3.217 / 3.218 / 3.223 | 2.908 / 2.938 / 2.967 | 3.254 / 3.268 / 3.285 | 2.627 / 2.656 / 2.673 |
| INL over 0.5 to 80 fC (% of full scale) | at most 2 | 1.42 / 1.43 / 1.42 | 1.58 / 1.59 / 1.55 | 1.30 / 1.08 / 1.11 | 0.44 / 0.44 / 0.45 | 0.51 / 0.55 / 0.47 |
| ENC with 2 pF (e) | at most 600 | 318 / 316 / 318 | 292 / 291 / 309 | 335 / 333 / 333 | 367 / 365 / 366 | 392 / 389 / 384 |
| Peaking time (ns) | 150 to 350 | 253 | 187 | 241 | 251 | 319 |
| Return 3 us after 80 fC (% of peak) | at most 1 | 0.02 | 0.03 | 0.04 | 0.06 | 0.07 |
| CSA phase margin (deg) | at least 60 | 95 | 97 | 97 | 101 | 99 |
| Shaper phase margin (deg) | at least 60 | 93 | 92 | 92 | 92 | 93 |
| DAC span down / up (mV) | at least 32 | 53.0 / 51.6 | 39.7 / 38.7 | 49.5 / 48.4 | 45.9 / 44.7 | 59.4 / 58.4 |
| Smallest DAC step (LSB) | at least 0 | 0.82 | 0.82 | 0.70 | 0.87 | 0.58 |
| Power at 1.8 V (uW) | at most 250 | | | 243.6 | | |
| Second 80 fC peak 5 us later (% of the first), our own row | 97 to 103 | 98.4 | 87.4 (missed) | 100.7 | 101.9 | 101.5 |
| Saturation margin of Ri's output-side sink (V), our own row | at least 0.05 | 0.141 / 0.141 / 0.141 | 0.140 / 0.140 / 0.140 | 0.562 / 0.562 / 0.562 | 1.028 / 1.028 / 1.028 | 0.672 / 0.672 / 0.672 |
| Trim path's share of the output noise power (%), our own row | at most 10 | 20.2 / 19.3 / 20.2 (missed) | 12.9 / 12.5 / 14.2 (missed) | 19.8 / 19.1 / 19.3 (missed) | 17.9 / 17.2 / 17.2 (missed) | 22.6 / 21.5 / 21.7 (missed) |

Over 20 mismatch samples at tt, the trimmed offset is at most 0.51 fC against 0.8 fC (0.01 to 3.9 fC before trim), the smallest DAC step is 0.55 LSB, and the gain spread is 0.67 %, inside the 1 % stretch row. The worst ENC is 392 e, inside our aim of 450 e that leaves room for extraction, and the 300 e stretch row is missed at every corner but ss_rclow. The row model_agreement has no bench yet, our own row repeat_80fc is missed at ss_rclow, and the trim path still makes 13 to 23 % of the output noise power against our own 10 %. The run ends in SIGNOFF OPEN, and signoff/pending lists every open item with its reason. The two planted faults, trim bits 1 and 2 swapped and the shaper's source bias grounded, are caught by dac_monotonic and startup. `make dcop` gives every device margin at the five corners, two more crossings and the three codes (doc/operating_point.md).

## Commands

The main job sets up a fresh machine and runs the channel at typical. It prints the figures of every bench and writes `doc/pulse.png`, the shaper pulses for 0.5 to 80 fC:

    make channel

The tests of the measurement package and the trim procedure:

    make test

Both commands run `scripts/setup.sh` first, which installs what is missing (ngspice and make from Debian, numpy, pytest and matplotlib from PyPI). The project also needs `signoff`, the sign-off command installed on this machine, and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/cedra.toml` judges every row at every corner, and only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests and the whole signoff run and prints signoff/pending. The whole signoff run took 11 minutes on 8 cores on 2026-12-23.

Longer runs are make targets whose results are committed, each with its generator in `scripts/`:

| Target | Writes | What it runs |
|---|---|---|
| `make dcop` | doc/operating_point.md | Operating point and headroom at codes 0, 32 and 63, at the five corners and two more crossings |
| `make noise-table` | doc/noise.md | Share of the output noise power by block and by device at codes 0, 32 and 63, at tt and ff_rchigh, with the ENC |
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
