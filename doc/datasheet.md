# CEDRA datasheet

CEDRA is one readout channel for a silicon strip of up to 2 pF. Positive charge from the strip makes the CSA output fall and the shaper output rise, and the hit bit goes high while the shaped pulse is above the threshold. The channel runs from 1.62 to 1.98 V over 0 to 70 C. Every figure on this page comes from the schematic with estimated wire loads, since no block is drawn yet.

## Pins

| Pin | Direction | Nominal | Notes |
|---|---|---|---|
| in | input | | CSA input, AC-coupled strip with no DC path |
| hit | output | 0 / VDD | CMOS, drives one sky130_fd_sc_hd__buf_1 and 10 fF |
| vth | input | baseline + 3 mV | Threshold for 1 fC, from a 10 kOhm source with 1 pF at the pin |
| trim0 .. trim5 | input | 0 / VDD | Trim code, bit 0 least significant, static |
| iamp | bias | 5 uA into the pin | Sets 40 uA in each amplifier and the discriminator's current |
| ifb | bias | 10 nA out of the pin | Sets the feedback bound, 1.25 nA, Rf near 21 MOhm, and the 1.1 nA that restores Rd's coupled gate |
| ish | bias | 2 uA into the pin | Sets the shaper's MOS resistors and so its time constants |
| idac | bias | 0.1 uA into the pin | Trim DAC reference, divided to an LSB of 3.77 nA (dac_block bench at tt) |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Blocks

| Cell | Contents |
|---|---|
| cedra_amp | lvt PMOS input (80/1 um) and cascode, NMOS cascode and source, 40 uA. Both the CSA and the shaper use it. |
| cedra_fb | Cf (206 fF MIM), Mf, its replica diode Mr and six copies Mz in one p-well tied to the CSA output |
| cedra_shnet | Cd (six Cf units), the two-half MOS resistors Rd and Ri with their replica, the bounded restore of Rd's coupled gate, Ci (572 fF) with its poly nulling resistor, 6 pF of output load |
| cedra_disc | lvt NMOS pair with a PMOS mirror, a gain stage with 0.75 mV of hysteresis, an inverter |
| cedra_dac | Six binary-weighted NMOS sinks of repeated units, steered between S and VDD, and a fixed strong-inversion source for the pre-shift |
| cedra_bias | Mirrors from the bench currents, cascode biases, the V1 replica LVL, and 20 kHz filters on every bias line |

## Typical performance

At tt, 1.8 V and 27 C, from `signoff run signoff/cedra.toml` of 2026-12-23 (the README's results table gives every corner).

| Figure | Value |
|---|---|
| Charge gain | 3.01 mV/fC |
| Peaking time | 263 ns |
| INL over 0.5 to 80 fC | 0.49 % |
| ENC with 2 pF, 100 Hz to 1 GHz | 498 e |
| Return 3 us after 80 fC | 0.10 % of the peak |
| Power with the bench currents | 181 uW |
| CSA and shaper phase margin | 99 and 94 degrees |
| DAC LSB and span | 1.28 mV, 40.2 mV down and 40.4 mV up |
| Trimmed threshold offset, 20 samples | at most 0.43 fC |
| Start-up after a 10 us supply ramp | settled after 335 us (626 us at ff, the slowest corner) |

The ENC integrates the output noise from 100 Hz, since noise injected at the shaper's summing node sees no differentiation and a DC-coupled discriminator sees it as baseline wander.

![Shaper pulses for 5 to 80 fC](pulse.png)

## Limitations

- ENC at ff_rchigh (1.62 V, 70 C, res and cap high) is 604 e against 600 e, and the trim path gives about 40 % of the output noise power.
- Gain, INL and ENC are judged at code 32. At ss_rclow and code 0 the gain is 3.52 mV/fC, above the 3.45 limit (make linearity-codes).
- Two 80 fC charges 5 us apart overload the CSA at the slow corners, where the second peak is 89 % (ss) and 70 % (ss_rclow) of the first.
- The output-diode sink of Ri is at the edge of saturation at ss and ss_rclow, and the CSA cascode leaves it by 30 mV at ff_rchigh (make dcop).
- The Verilog-A model and the layout are not built yet.
