# CEDRA

CEDRA is a SKY130 hard macro for one readout channel of a silicon strip tracker. A charge-sensitive amplifier (CSA) integrates the charge of a strip of up to 2 pF, a first-order CR-RC shaper turns its step into a pulse that peaks about 270 ns after a 1 fC charge and 225 ns after 80 fC at typical, and a continuous-time discriminator compares the pulse with a threshold and drives the hit bit. The gain rises as the strip capacitance falls below 2 pF, since the CSA's loop gain rises with it. A 6-bit current DAC moves the shaper baseline so that every channel of a chip fires at the same charge after production trim. Every block is a hand-written SPICE subcircuit in `cells/`. The core, the amplifier cedra_amp and the feedback cell cedra_fb, is drawn by two Magic Tcl scripts in `layout/`, and every row is judged with the core extracted and the other blocks as schematics.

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

The same chain is held as nodes and elements in one Verilog-A file, model/cedra_chain.va, with the channel's pins. `make model` compiles it with OpenVAF into build/model, and signoff loads it into every simulation. The model bench (python3 -m cedra.model) takes every parameter from block runs at the corner being judged and from the simulated netlist's capacitors, and never from the channel's pulse.

```
 IN --+-- CSA: transconductance with the sink's bound, output conductance curve,   --> CSA_OUT
      |        input capacitance, second pole; Cf and Mf's bounded current
 CSA_OUT --||(Cd)--+ X --[Rd: polynomial, S-level terms, channel delay, charge at each end]--+ S
                   +--[N copies of Mf's current]                        |
 S --[ shaper amplifier, as the CSA's ]--+ SH --[ tanh, offset, hysteresis state, first-order delay ]-- HIT
 LIFT --[Ri: polynomial, S-level terms, charge at each end]-- S,  LIFT --[Rlift]-- SH,  DAC: code-0 current, conductance and capacitance, and one weight of each a bit, at LIFT and SH
```

| Block run (benches/model) | Parameters |
|---|---|
| operating.sp, the channel at its operating point | every level the others hold |
| amplifier.sp, AC run, input sweep and AC runs along the output's swing of each amplifier | gm, bound and exponential scale, output conductance curve, input and output capacitance, second pole |
| network.sp, AC run of the shaper network with the DAC and the discriminator | node loads, capacitance across Rd and Ri, Rd's channel delay, LIFT's conductance |
| resistors.sp, steps of X and of LIFT from rest to 0.4 V each way, one a transient, and steps with S, X and LIFT shifted together by -10 and -30 mV at the edge | Rd and Ri polynomials, their S-level terms and the charge at each end |
| feedback.sp, DC sweeps and AC run of cedra_fb | Mf's bound and slope, the copies' ratio, the feedback cell's node loads |
| dac.sp, every code | code-0 current, conductance and capacitance at LIFT and SH, and the weight of each a bit |
| discriminator.sp, at the channel's baseline | offset, slope, hysteresis, delay |
| the netlist, with one of each unit simulated | Cf, Cd, Ci, Cl, Rlift, Rn |

The feedback is the compensated MOS feedback of the plan. Mf, its replica diode Mr and six copies Mz share one gate line and one p-well tied to the CSA output, so the feedback current stays bounded on a large pulse and the copy into the shaper stays exact. Rd and Ri are each two matched lvt PMOS halves, one gate referred to the fixed side and one following the moving side, so the pair stays linear over the shaper's swing. Rd's following gate is coupled from X by a capacitor and restored to the resistor replica through Mrestore, a MOS whose gate line rides a diode drop above that gate in the manner of Mf, so it passes at most 1.1 nA on a pulse and settles within tens of microseconds after power-up, whatever leaks into it. The filter capacitors of both cascode lines go to vdd, so after a supply ramp the CSA input reaches its level from below through Mf's fast direction.

Ri returns to LIFT rather than to SH. Rlift, 25 kOhm of poly, holds LIFT one pre-shift above SH, and every DC current of the trim path enters or leaves LIFT. These are the pre-shift, which a PMOS diode branch sets so that it tracks the threshold and the temperature, and the DAC's steered and full-scale currents. A current noise at LIFT therefore reaches the output through Rlift, not Ri, and the trim code no longer moves Ri's operating point. Both amplifiers carry only 7.5 uA of their input device's 40 uA in the cascodes and the NMOS source, since a bleed NMOS with poly degeneration takes the rest at the input device's drain, so the source's noise falls about fivefold.

## Results

From `signoff run signoff/cedra.toml` on 2026-12-24 on a clean clone (the CI run of the model rows at three codes), at the five corners of the locked limits: ss (1.62 V, 0 C, res and cap high), ss_rclow (ss transistors, 1.62 V, 0 C, res and cap low), tt (1.8 V, 27 C), ff (1.98 V, 70 C, res and cap low) and ff_rchigh (ff transistors, 1.62 V, 70 C, res and cap high). The source column says where each figure comes from. "Extracted core" means cedra_amp and cedra_fb extracted from their layout with the shaper network, DAC, discriminator and bias as schematics (signoff calls such a row met on the schematic while four blocks are undrawn). "Model" means the Verilog-A chain with its parameters from that same netlist's block runs. Gain, INL, ENC, the trim path's noise share, the sink margin and the three model rows are judged at trim codes 0, 32 and 63, given in that order. The other rows run at code 32.

| Row | Source | Limit | ss | ss_rclow | tt | ff | ff_rchigh |
|---|---|---|---|---|---|---|---|
| Hit errors at 0, 0.5, 2, 10, 80 fC | extracted core | 0 | 0 | 0 | 0 | 0 | 0 |
| Start-up settling (us) | extracted core | at most 1000 | 320 | 328 | 260 | 200 | 240 |
| Gain (mV/fC), least-squares slope over 0.5 to 80 fC, 2 pF at the input | extracted core | 2.55 to 3.45 | 2.647 / 2.650 / 2.651 | 3.231 / 3.232 / 3.237 | 2.926 / 2.956 / 2.989 | 3.254 / 3.271 / 3.289 | 2.633 / 2.665 / 2.682 |
| INL over 0.5 to 80 fC (% of full scale) | extracted core | at most 2 | 1.45 / 1.47 / 1.46 | 1.57 / 1.60 / 1.57 | 1.30 / 1.08 / 1.09 | 0.41 / 0.47 / 0.50 | 0.39 / 0.43 / 0.46 |
| ENC with 2 pF (e) | extracted core | at most 600 | 324 / 323 / 326 | 298 / 298 / 319 | 341 / 340 / 340 | 372 / 372 / 372 | 398 / 390 / 391 |
| Peaking time at 1 fC / 80 fC (ns) | extracted core | 150 to 350 | 277 / 233 | 227 / 177 | 269 / 225 | 269 / 233 | 329 / 293 |
| Return 3 us after 80 fC (% of peak) | extracted core | at most 1 | 0.06 | 0.06 | 0.07 | 0.08 | 0.07 |
| CSA phase margin (deg) | extracted core | at least 60 | 96 | 98 | 98 | 103 | 100 |
| Shaper phase margin (deg) | extracted core | at least 60 | 93 | 92 | 92 | 91 | 93 |
| DAC span down / up (mV) | extracted core | at least 32 | 53.0 / 51.6 | 39.7 / 38.7 | 49.5 / 48.4 | 45.9 / 44.7 | 59.4 / 58.4 |
| Smallest DAC step (LSB) | extracted core | at least 0 | 0.82 | 0.82 | 0.70 | 0.87 | 0.58 |
| Power at 1.8 V (uW) | extracted core | at most 250 |  |  | 243.6 |  |  |
| Model against transistors, 50 fC peak (%) | model and extracted core | at most 3 | 1.10 / 1.06 / 1.13 | 1.04 / 1.07 / 1.15 | 0.42 / 0.04 / 0.10 | 0.78 / 0.69 / 0.71 | 0.24 / 0.46 / 0.25 |
| Model against transistors, 1 fC peak at code 32 (%), our own row | model and extracted core | at most 3 | 0.14 | 0.13 | 0.27 | 0.14 | 0.18 |
| Model against transistors, 80 fC peak at code 32 (%), our own row | model and extracted core | at most 3 | 1.40 | 0.92 | 0.65 | 2.23 | 1.41 |
| Model's gain change from code 0 to 63 at 1 fC against the channel's (points), our own row | model and extracted core | at most 0.3 | 0.03 | 0.01 | 0.13 | 0.13 | 0.03 |
| Model gain at 50 fC (mV/fC), our own row | model | 2.55 to 3.45 | 2.745 to 2.752 | 3.354 to 3.362 | 3.004 to 3.045 | 3.254 to 3.298 | 2.667 to 2.710 |
| Discriminator hysteresis at the code's baseline (mV), our own row | block run of cedra_disc | 0.2 to 1.5 | 0.719 / 0.696 / 0.687 | 0.692 / 0.682 / 0.673 | 0.762 / 0.758 / 0.754 | 0.837 / 0.834 / 0.830 | 0.863 / 0.857 / 0.852 |
| Second 80 fC peak 5 us later (% of the first), our own row | extracted core | 97 to 103 | 98.7 | 88.4 (missed) | 100.8 | 102.0 | 101.6 |
| Saturation margin of Ri's output-side sink (V), our own row | extracted core | at least 0.05 | 0.140 / 0.140 / 0.140 | 0.139 / 0.139 / 0.139 | 0.562 / 0.562 / 0.561 | 1.029 / 1.029 / 1.029 | 0.673 / 0.673 / 0.673 |
| Trim path's share of the output noise power (%), our own row | extracted core | at most 10 | 20.9 / 20.2 / 21.3 (missed) | 13.4 / 13.1 / 14.9 (missed) | 20.6 / 20.1 / 20.4 (missed) | 18.9 / 18.2 / 18.3 (missed) | 23.8 / 22.9 / 23.2 (missed) |

The model rows come from `signoff sim signoff/cedra.toml model` at each corner on 2026-12-24, with the model as it stands. The model bench also prints, with no row and at mid code, the model's CSA output against the transistor CSA's after 50 fC. It is 0.1 to 0.9 % off at 50 ns and 0.3 to 1.2 % high at 250 and 1000 ns over the five corners, against our aim of 0.5 %. Its peaking time at 50 fC is within 2.5 ns of the channel's at every corner (243.1 against 241.6 ns at tt). The five attempts behind the model, the resistors' curves old and new, and the swap runs at tt and ff_rchigh (`make swap-runs`), which put each model element into the transistor channel alone, are in doc/notes.md (Channel model). In the swap runs Ri's charge moves the peak by 1.2 to 1.4 %, over our aim of 0.5 %.

Over 20 mismatch samples at tt, the trimmed offset is at most 0.49 fC against 0.8 fC (0.01 to 2.9 fC before trim), the return 3 us after 80 fC is at most 0.45 % against 1 %, the smallest DAC step is 0.61 LSB, and the spread of the 80 fC peak is 0.57 %, inside the 1 % stretch row. The worst ENC is 398 e, and the 300 e stretch row is met only at ss_rclow and codes 0 and 32. Our own row repeat_80fc is missed at ss_rclow, and the trim path still makes 13 to 24 % of the output noise power against our own 10 %. The run ends in SIGNOFF OPEN, and signoff/pending lists every open item with its reason. The three planted faults are caught: trim bits 1 and 2 swapped by dac_monotonic, the shaper's source bias grounded by startup, and Ci's units pasted twice by model_gain, which reads Ci from the netlist. `make dcop` gives every device margin at the five corners, two more crossings and the three codes (doc/operating_point.md), on the schematic.

`signoff run signoff/cedra_core.toml` in the same run passes DRC, LVS and extraction of both drawn cells (cedra_amp 1330 um2 with 217.7 fF of wiring, cedra_fb 2124 um2 with 123.8 fF), and its planted fault, the contact between Mf's gate and the gate line left out, is caught by lvs. Its one row, the CSA phase margin with 2 pF at the input, reads 96.0 to 102.7 degrees over the five corners, and it stays open in signoff/pending because signoff counts the undrawn blocks of its bench as schematics.

## Commands

The main job sets up a fresh machine, draws the core and runs the channel at typical with the core extracted. It prints the figures of every bench and writes `doc/pulse.png`, the shaper pulses for 0.5 to 80 fC:

    make channel

The tests of the measurement package and the trim procedure:

    make test

Both commands run `scripts/setup.sh` first, which installs what is missing (ngspice and make from Debian, numpy, pytest and matplotlib from PyPI). The project also needs `signoff`, the sign-off command installed on this machine, `openvaf`, which compiles the Verilog-A model, and the SKY130 kit under `$PDK_ROOT`. `signoff run signoff/cedra.toml` judges every row at every corner, and only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests, builds the layout and the model (`make model`), runs `signoff run signoff/cedra_core.toml` (DRC, LVS, extraction and the CSA's phase margin on the drawn core) and the whole channel's signoff run, and prints signoff/pending. Magic, from Debian where it is missing, draws the core. `make layout` writes its GDS under build/layout, and every make target that simulates builds it first. The whole CI took 32 minutes on 8 cores on 2026-12-24 on a clean clone, of which the three channel faults took 11 minutes, since the Ci fault reruns the model bench at five corners and three codes. That is over the 30 minutes the plan allows, and the trim search is the first place to save.

Longer runs are make targets whose results are committed, each with its generator in `scripts/`:

| Target | Writes | What it runs |
|---|---|---|
| `make dcop` | doc/operating_point.md | Operating point, device margins and headroom at codes 0, 32 and 63, at the five corners and two more crossings, on the schematic |
| `make noise-table` | doc/noise.md | Share of the output noise power by block and by device at codes 0, 32 and 63, at tt and ff_rchigh, with the ENC, on the schematic |
| `make swap-runs` | printed | Each model element in the transistor channel in place of its devices at tt and ff_rchigh, the change of the 50 fC peak and peaking time (scripts/swap_run.py) |
| `make startup-runs` | doc/startup.md | 100 fA into Rd's coupled gate at tt and ss_rclow, and start-up over nine mismatch samples at ss_rclow |
| `make crossings` | doc/crossings.md | Each block's shortest bench at the three crossings that the five corners leave out |
| `make layout-png` | doc/layout.png | The drawn core rendered from the built GDS by KLayout's Python module (scripts/layout_png.py) |

## Layout of the project

| Folder | Contents |
|---|---|
| cells | One subcircuit a file. Signoff lists the leaf cells, and the benches include the levels cedra_csa, cedra_shaper and cedra_channel. |
| benches | ngspice decks, one for each bench of signoff/cedra.toml, `sources.inc` with the bench's sources around the channel pins and `bias.inc` with the bias sources alone, and the model bench's block decks in benches/model |
| cedra | Python measurements (peak, peaking time, return, INL fit, ENC, DAC steps, phase margin, repeat ratio, start-up settling), the trim procedure, and the model bench with its parameter extraction (model.py, extract.py) |
| model | The Verilog-A chain, checked by scripts/model_check.py for constructs that OpenVAF compiles wrongly before `make model` compiles it |
| tests | pytest tests, with their own inputs and the planted faults' patches in tests/cases |
| layout | One Magic Tcl script a drawn cell, placing the kit's device generators and wiring them. `make layout` writes the GDS under build/layout. |
| signoff | The locked limits, the two configurations (cedra.toml for the channel, cedra_core.toml for the drawn core) and the pending list |
| doc | Datasheet, design notes, design review, generated tables and the picture of the core (`make layout-png`, scripts/layout_png.py) |
