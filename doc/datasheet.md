# ARETA echo receive macro

ARETA receives the echoes of a single 10 MHz ultrasound element for an A-mode and Doppler chip in
SKY130. The transducer node reaches a capacitive-feedback preamplifier through a 5 V T/R switch, and
the preamplifier is held in reset with its input capacitor grounded whenever the switch is open or
the transducer is being discharged, so its DC operating point survives every transmit. A
flipped-voltage-follower buffer drives a 2 pF ADC sampling capacitor. A beta-multiplier bias and a
small sequencer give a defined power-down, wake-up and recovery after each burst.

```
          VDD5                                          VDD (1.8 V)
           |                                             |
 TX o--+--[Ma]--S--[Mb]--+-- RX --||--+------------------+----------------+
       |        |        |     |  C_S |  +--||--+        |                |
     R_TX     [Mc]     R_RX  [Mk]     |  |  C_F |        |                |
       |        |        |     |      |  +-[PR]-+        |                |
      VSS      VSS      VSS   VSS     |  +-[RST]+        |                |
                                      +-(-) OTA ---------+---- FVF ---- OUT o  (2 pF ADC)
                   beta_bias: VCM ----+-(+)
 level_shifter x2: sw_on -> Ma/Mb gates, rtz -> Mc gate        clamp (1.8 V) -> Mk gate
 sequencer (CLK, PD, TX_EN, G[1:0]) -> bias_en fast sw_on rtz clamp rst READY, latched G -> C_F
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| TX | analog in/out | 5 V | transducer node, shared with the pulser |
| OUT | analog out | 1.8 V | to the ADC's 2 pF sampling capacitor, about 0.37 V at rest |
| CLK | in | 1.8 V | 40 MHz clock |
| PD | in | 1.8 V | power-down, active high, asynchronous |
| TX_EN | in | 1.8 V | transmit enable, active high, asynchronous |
| G[1:0] | in | 1.8 V | gain code, taken at the next transmit or wake-up |
| READY | out | 1.8 V | high while the preamplifier listens |
| VDD | supply | | 1.62 to 1.98 V |
| VDD5 | supply | | 4.5 to 5.5 V, level shifters and switch wells |
| VSS | ground | | |

| G[1:0] | C_F | gain |
|---|---|---|
| 00 | C_u | 32 dB |
| 01 | 2 C_u | 26 dB |
| 10 | 3 C_u | 22.5 dB |
| 11 | 4 C_u | 20 dB |

## Operating conditions

| quantity | range |
|---|---|
| VDD | 1.62 to 1.98 V |
| VDD5 | 4.5 to 5.5 V |
| temperature | 0 to 85 C |
| clock | 40 MHz |
| transducer | Butterworth-Van Dyke, 2.5 nF static, series arm 8.5 ohm, 0.34 uH, 0.75 nF |
| pulser | 0 to 5 V, 4 ohm, high impedance outside its burst |
| ADC load | 2 pF sampling capacitor |

## Operation

Counts are cycles of the 40 MHz clock.

| state | bias_en | fast | sw_on | rtz | clamp | rst | READY | leaves |
|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 1 | 1 | 1 | 0 | on PD low, after two clock edges |
| BIAS | 1 | 1 | 1 | 1 | 1 | 1 | 0 | after 12 cycles |
| SETTLE | 1 | 0 | 1 | 0 | 1 | 1 | 0 | after 12 cycles |
| UNCLAMP | 1 | 0 | 1 | 0 | 0 | 1 | 0 | after 1 cycle |
| LISTEN | 1 | 0 | 1 | 0 | 0 | 0 | 1 | on a transmit request |
| TRANSMIT | 1 | 1 | 0 | 1 | 1 | 1 | 0 | on TX_EN low |
| RETURN | 1 | 1 | 1 | 1 | 1 | 1 | 0 | after 24 cycles |
| RELEASE | 1 | 0 | 1 | 0 | 1 | 1 | 0 | after 8 cycles, to UNCLAMP |

In OFF the pair is closed and Mc holds the transducer at ground, and nothing draws static current.
After PD falls the bias starts in BIAS with its fast-settle bypass, the switch's return-to-zero
device opens in SETTLE while the clamp still holds RX, and the reset releases one cycle after the
clamp. READY then rises and the output is within 5 mV of its final value in under 1 us.

TX_EN sets a transmit request at once, with or without a clock. The request opens the pair and
turns on the return-to-zero device, the clamp and the reset within a few nanoseconds, from every
state. Awake, the sequencer then enters TRANSMIT two to three cycles later. In power-down the
request only holds the switch open and clears when TX_EN falls. Every request, however short, runs
the whole of TRANSMIT, RETURN and RELEASE. The clock is gated while the sequencer listens.

## Timing rules

- PD must be high while the supplies ramp. The flip-flops are reset by PD, and with PD low they
  may start in any state.
- TX_EN must rise at least four clock cycles before the first transmit edge and fall with the
  burst's last falling edge. The pair closes 50 to 80 ns after TX_EN falls.
- PD, TX_EN and G[1:0] may change at any phase of CLK.
- The gain code is taken while fast is high (BIAS, TRANSMIT and RETURN), so a new code takes
  effect at the next transmit or wake-up, with no step at the output when it is written. It must be
  stable from the end of the burst until RETURN ends for that transmit to use it.
- PD may be raised at any time, also during a transmit. The macro goes to OFF at once, but the pair
  stays open until TX_EN falls.

## Performance

Every row of the specification and of the project, at the three corners (tt at 1.8 V, 5.0 V and
27 C; slow_cold with ss devices, high resistors and capacitors, 1.62 V, 4.5 V and 0 C; fast_hot
with ff devices, low resistors and capacitors, 1.98 V, 5.5 V and 85 C), with 0 C and 85 C where the
row asks for them. Where a corner shows a range, it spans the temperatures or the ten fixed-seed
mismatch samples. The transistor figures are from the extracted preamplifier core (OTA,
capacitor bank and reset switch) with the other blocks as schematics carrying estimated wire loads
and the sequencer as the kit's cells. Noise is from `.noise`, with the T/R switch's channel noise
estimated from its on-resistance, because the kit's model of the 5 V device gives no usable noise.

<!-- rows: written by scripts/datasheet_table.py, do not edit -->

Figures from the clean-clone run of `.ci/run` on commit cdc9e05 (24 December), which ends SIGNOFF PASS.

| row | limit | unit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| function_typical | min 30.5, max 33 | dB | 31.87 | - | - | transistors, extracted core |
| function_corners | min 30.5, max 33 | dB | 31.87 | 31.67 | 32 | transistors, extracted core |
| gain_20db | min -0.5, max 0.5 | dB | 0.2182 to 0.2309 | 0.1915 to 0.2216 | 0.2307 to 0.2363 | transistors, extracted core |
| gain_26db | min -0.5, max 0.5 | dB | 0.1516 to 0.17 | 0.09104 to 0.141 | 0.1833 to 0.1861 | transistors, extracted core |
| gain_32db | min -0.5, max 0.5 | dB | 0.01712 to 0.04523 | -0.1194 to -0.03591 | 0.08981 to 0.09815 | transistors, extracted core |
| bandwidth | min 20 | MHz | 49.25 to 50.42 | 38.71 to 39.18 | 63.04 to 65.65 | transistors, extracted core |
| noise | max 15 | uVrms | 9.007 to 10.6 | 9.5 to 11.28 | 8.492 to 9.94 | transistors, extracted core |
| noise_stretch | max 8 (stretch) | uVrms | 9.505 | - | - | transistors, extracted core |
| wakeup | max 2 | us | 0.225 | 0.275 | 0.85 | transistors, extracted core |
| wakeup_stretch | max 1 (stretch) | us | 0.225 | 0.275 | 0.85 | transistors, extracted core |
| recovery | max 1.5 | us | 0.03446 | 0.108 | 0.01005 | transistors, extracted core |
| recovery_mismatch | max 1.5 | us | 0.03437 to 0.03446 (each of 10 samples) | - | - | transistors, extracted core |
| switch_junctions | max 0.3 | V | 0.1239 | 0.1074 | 0.1417 | transistors, extracted core |
| powerdown_current | max 5 | uA | 1.736 | 1.431 | 3.267 | transistors, extracted core |
| active_power | max 12 | mW | 8.302 | - | - | transistors, extracted core |
| phase_margin | min 55 | deg | 75.5 to 75.57 | 74.65 to 76.15 | 73.11 to 74.2 | transistors, extracted core |
| reset_stability | min 45 | deg | 81.25 to 82.1 | 74.74 to 79.94 | 78.2 to 80.9 | transistors, extracted core |
| buffer_stability | min 45 | deg | 60.05 to 60.61 | 63.48 to 63.6 | 56.69 to 58 | transistors, extracted core |
| bias_startup | max 1 | us | 0.02875 | 0.03819 | 0.02336 | transistors, extracted core |
| model_bandwidth | min -10, max 10 | % | -0.9008 | -1.399 | -0.4701 | model, parameters from block runs |
| sequencer_bench | max 0 |  | 0 | - | - | RTL and gate netlist, Icarus |
| sequencer_reset | max 0 |  | 0 | - | - | RTL and gate netlist, Icarus |
| flow_setup_slow | min 0 | ns | 0.493 | - | - | routed sequencer, OpenSTA |
| flow_setup_fast | min 0 | ns | 3.484 | - | - | routed sequencer, OpenSTA |
| flow_hold_slow | min 0 | ns | 0.556 | - | - | routed sequencer, OpenSTA |
| flow_hold_fast | min 0 | ns | 0.098 | - | - | routed sequencer, OpenSTA |
| flow_route | max 0 |  | 0 | - | - | routed sequencer, OpenSTA |
| vcm_frozen | min -5, max 5 | mV | -0.2393 | -0.5364 | -0.1232 | transistors, extracted core |
| sequence_counts | max 0 |  | 0 | 0 | 0 | transistors, extracted core |
| early_transmit_vcm | min 1 |  | 1 | 1 | 1 | transistors, extracted core |
| early_transmit_ready | min 1 |  | 1 | 1 | 1 | transistors, extracted core |
| early_transmit_sequence | max 0 |  | 0 | 0 | 0 | transistors, extracted core |
| gain_change_step | max 5 | mV | 0.5083 | 0.4596 | 3.358 | transistors, extracted core |
| gain_change_20db | min -0.5, max 0.5 | dB | 0.2064 | 0.197 | 0.218 | transistors, extracted core |
| powerdown_transmit_gate | max 1 | V | 0.01603 | 0.01376 | 0.01998 | transistors, extracted core |
| powerdown_transmit_gate_stopped | max 1 | V | 0.01603 | 0.01376 | 0.01998 | transistors, extracted core |
| powerdown_transmit_junctions | max 0.3 | V | 0.2159 | 0.1929 | 0.2458 | transistors, extracted core |
| powerdown_transmit_junctions_stopped | max 0.3 | V | 0.2159 | 0.1929 | 0.2458 | transistors, extracted core |
| powerdown_transmit_closed | min 1 |  | 1 | 1 | 1 | transistors, extracted core |
| gain_32db_mismatch | min -0.5, max 0.5 | dB | 0.005065 to 0.0603 (each of 10 samples) | - | - | transistors, extracted core |
| output_dc_mismatch | max 10 (sigma) | mV | 4.583 (sigma of 10 samples) | - | - | transistors, extracted core |
| ota_dc_gain | min 66 (stretch) | dB | 64.72 to 66.03 | 62.86 to 65.08 | 65.92 to 66.22 | transistors, extracted core |
| model_gain_22p5db | min -0.5, max 0.5 | dB | 0.2425 | 0.2242 | 0.2558 | model, parameters from block runs |
| model_noise | max 15 | uVrms | 9.577 | 9.541 | 10.08 | model, parameters from block runs |

<!-- end of rows -->

The gain and bandwidth at every code, corner and temperature are in the records of `make
matrix`. The whole-circuit variants (TX_EN in SETTLE, PD raised around TX_EN falling, and TX_EN's
phase across a clock edge) are in the records of `make variants`.

![gain against frequency at each code](gain.png)

![input-referred noise density](noise_density.png)

![wake-up and recovery at tt](transients.png)

## Echo records

The Python model (`scripts/areta_model.py`), with its parameters taken from block runs at tt,
gives A-line records of point reflectors from 1 to 15 cm in soft tissue at 10 MHz (`make aline`).
With 10 mV echoes at 1 cm, the echo SNR falls to 0 dB at about 4.4 cm at every code, because the
input-referred noise does not change with the code. The 32 dB and 26 dB codes clip at the output
for the nearest reflectors.

![echo SNR against depth, from the model](aline.png)

## Layout

The OTA, the capacitor bank and the reset switch are drawn. The OTA's input pair is
interdigitated in two rows with dummies in its own deep-n-well p-well, and the capacitor bank is
an array of 250 fF MiM units with C_S and C_F in common centroid inside a ring of dummies.

| cell | size |
|---|---|
| ota | 166.5 x 76.0 um |
| cap_bank | 227.0 x 195.7 um |
| reset_pr | 36.3 x 17.7 um |

![drawn capacitor bank, OTA and reset switch](preamp_core.png)
