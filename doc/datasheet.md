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
| BIAS | 1 | 1 | 1 | 1 | 1 | 1 | 0 | after 24 cycles |
| SETTLE | 1 | 0 | 1 | 0 | 1 | 1 | 0 | after 12 cycles |
| UNCLAMP | 1 | 0 | 1 | 0 | 0 | 1 | 0 | after 1 cycle |
| LISTEN | 1 | 0 | 1 | 0 | 0 | 0 | 1 | on a transmit request |
| TRANSMIT | 1 | 1 | 0 | 1 | 1 | 1 | 0 | on TX_EN low |
| RETURN | 1 | 1 | 1 | 1 | 1 | 1 | 0 | after 24 cycles |
| RELEASE | 1 | 0 | 1 | 0 | 1 | 1 | 0 | after 8 cycles, to UNCLAMP |

In OFF the pair is closed and Mc holds the transducer at ground, and nothing draws static current.
After PD falls the bias starts in BIAS with its fast-settle bypass, the switch's return-to-zero
device opens in SETTLE while the clamp still holds RX, and the reset releases one cycle after the
clamp, 0.975 to 1.0 us after PD release. READY then rises. From 1.0 us after PD release at tt and
slow_cold, and 1.15 us at fast_hot, the output is within 5 mV of the level that it holds 5 us after
PD release; it then drifts further, over milliseconds, through the feedback pseudo-resistor. BIAS
lasts as long as RETURN, so a wake-up that follows a burst closely still gives the transducer its
whole return to zero.

The level shifters drive the switch's gates to a diode drop under VDD5 (0.58 V at fast_hot to
0.84 V at slow_cold), so no thick-oxide gate sees more than 5.5 V while the transducer rings below
ground after a burst.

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
  stays open until TX_EN falls. A PD pulse just after a burst still leaves the transducer at least
  24 cycles of return to zero before the clamp and the reset open.

## Performance

Every row of the specification and of the project, at the three corners (tt at 1.8 V, 5.0 V and
27 C; slow_cold with ss devices, high resistors and capacitors, 1.62 V, 4.5 V and 0 C; fast_hot
with ff devices, low resistors and capacitors, 1.98 V, 5.5 V and 85 C), with 0 C and 85 C where the
row asks for them. Where a corner shows a range, it spans the temperatures or the ten fixed-seed
mismatch samples. The transistor figures are from the extracted preamplifier core (OTA,
capacitor bank and reset switch) with the other blocks as schematics carrying estimated wire loads
and the sequencer as the kit's cells. Noise is from `.noise`, referred to a source in series with
the transducer, with the T/R switch's channel noise estimated from its on-resistance, because the
kit's model of the 5 V device gives no usable noise.

<!-- rows: written by scripts/datasheet_table.py, do not edit -->

Figures from the clean-clone run of `.ci/run` on commit 3ac9019 (24 December), which ends SIGNOFF PASS.

| row | limit | unit | tt | slow_cold | fast_hot | source |
|---|---|---|---|---|---|---|
| function_typical | min 30.5, max 33 | dB | 31.89 | - | - | transistors, extracted core |
| function_corners | min 30.5, max 33 | dB | 31.89 | 31.69 | 32.02 | transistors, extracted core |
| gain_20db | min -0.5, max 0.5 | dB | 0.2235 to 0.2362 | 0.1967 to 0.2266 | 0.2362 to 0.2418 | transistors, extracted core |
| gain_26db | min -0.5, max 0.5 | dB | 0.1639 to 0.1824 | 0.1028 to 0.1526 | 0.1965 to 0.1993 | transistors, extracted core |
| gain_32db | min -0.5, max 0.5 | dB | 0.03096 to 0.0591 | -0.1056 to -0.02226 | 0.1041 to 0.1123 | transistors, extracted core |
| bandwidth | min 20 | MHz | 50.13 to 51.33 | 39.28 to 39.74 | 64.39 to 67.07 | transistors, extracted core |
| noise | max 15 | uVrms | 8.923 to 10.5 | 9.422 to 11.18 | 8.402 to 9.835 | transistors, extracted core |
| noise_stretch | max 8 (stretch) | uVrms | 9.416 | - | - | transistors, extracted core |
| wakeup | max 2 | us | 1 | 1 | 1.15 | transistors, extracted core |
| wakeup_stretch | max 1 (stretch) | us | 1 | 1 | 1.15 | transistors, extracted core |
| recovery | max 1.5 | us | 0.8327 | 0.8306 | 0.8335 | transistors, extracted core |
| recovery_mismatch | max 1.5 | us | 0.8326 to 0.8328 (each of 10 samples) | - | - | transistors, extracted core |
| switch_junctions | max 0.3 | V | 0.121 | 0.1071 | 0.1385 | transistors, extracted core |
| powerdown_current | max 5 | uA | 2.149 | 1.666 | 3.809 | transistors, extracted core |
| active_power | max 12 | mW | 8.298 | - | - | transistors, extracted core |
| phase_margin | min 55 | deg | 75.15 to 75.26 | 74.44 to 75.9 | 72.65 to 73.77 | transistors, extracted core |
| reset_stability | min 45 | deg | 81.04 to 81.84 | 74.45 to 79.68 | 78.04 to 80.48 | transistors, extracted core |
| buffer_stability | min 45 | deg | 62.9 to 64.11 | 64.08 to 65.02 | 62.08 to 63.52 | transistors, extracted core |
| bias_startup | max 1 | us | 0.02875 | 0.03822 | 0.02336 | transistors, extracted core |
| model_bandwidth | min -10, max 10 | % | -1.237 | -1.648 | -0.9006 | model, parameters from block runs |
| sequencer_bench | max 0 |  | 0 | - | - | RTL and gate netlist, Icarus |
| sequencer_reset | max 0 |  | 0 | - | - | RTL and gate netlist, Icarus |
| flow_setup_slow | min 0 | ns | 0.481 | - | - | routed sequencer, OpenSTA |
| flow_setup_fast | min 0 | ns | 3.514 | - | - | routed sequencer, OpenSTA |
| flow_hold_slow | min 0 | ns | 0.773 | - | - | routed sequencer, OpenSTA |
| flow_hold_fast | min 0 | ns | 0.174 | - | - | routed sequencer, OpenSTA |
| flow_route | max 0 |  | 0 | - | - | routed sequencer, OpenSTA |
| vcm_frozen | min -5, max 5 | mV | -0.2376 | -0.2166 | -0.1346 | transistors, extracted core |
| sequence_counts | max 0 |  | 0 | 0 | 0 | transistors, extracted core |
| gate_oxide | max 5.5 | V | 4.694 | 4.065 | 5.005 | transistors, extracted core |
| bias_reference | min 80 | uA | 161.6 | 120.9 | 241.2 | transistors, extracted core |
| early_transmit_vcm | min 1 |  | 1 | 1 | 1 | transistors, extracted core |
| early_transmit_ready | min 1 |  | 1 | 1 | 1 | transistors, extracted core |
| early_transmit_sequence | max 0 |  | 0 | 0 | 0 | transistors, extracted core |
| gain_change_step | max 5 | mV | 0.4897 | 0.3872 | 3.383 | transistors, extracted core |
| gain_change_20db | min -0.5, max 0.5 | dB | 0.2129 | 0.2042 | 0.2249 | transistors, extracted core |
| powerdown_transmit_gate | max 1 | V | 0.01871 | 0.01659 | 0.02276 | transistors, extracted core |
| powerdown_transmit_gate_stopped | max 1 | V | 0.01871 | 0.01659 | 0.02276 | transistors, extracted core |
| powerdown_transmit_junctions | max 0.3 | V | 0.2137 | 0.1941 | 0.2412 | transistors, extracted core |
| powerdown_transmit_junctions_stopped | max 0.3 | V | 0.2137 | 0.1941 | 0.2412 | transistors, extracted core |
| powerdown_transmit_gate_oxide | max 5.5 | V | 4.52 | 4.061 | 5.256 | transistors, extracted core |
| powerdown_transmit_gate_oxide_stopped | max 5.5 | V | 4.52 | 4.061 | 5.256 | transistors, extracted core |
| powerdown_transmit_closed | min 1 |  | 1 | 1 | 1 | transistors, extracted core |
| gain_32db_mismatch | min -0.5, max 0.5 | dB | 0.04864 to 0.07352 (each of 10 samples) | - | - | transistors, extracted core |
| output_dc_mismatch | max 10 (sigma) | mV | 7.777 (sigma of 10 samples) | - | - | transistors, extracted core |
| ota_dc_gain | min 66 (stretch) | dB | 64.72 to 66.03 | 62.86 to 65.08 | 65.92 to 66.22 | transistors, extracted core |
| model_gain_22p5db | min -0.5, max 0.5 | dB | 0.2459 | 0.2278 | 0.2592 | model, parameters from block runs |
| model_noise | max 15 | uVrms | 9.492 | 9.467 | 9.978 | model, parameters from block runs |

<!-- end of rows -->

The row reset_stability is the reset loop's phase margin with the pair open and RX clamped, as in
TRANSMIT; with the pair closed (BIAS, SETTLE, RETURN, RELEASE) the margin is lower and this figure
does not cover it.

The gain and bandwidth at every code, corner and temperature are in the records of `make
matrix`. The whole-circuit variants (TX_EN in SETTLE, PD raised around TX_EN falling, a PD pulse
just after a burst, TX_EN's phase across a clock edge, and the overload) are in the records of
`make variants`.

![gain against frequency at each code](gain.png)

![input-referred noise density](noise_density.png)

![wake-up and recovery at tt](transients.png)

## Echo records

The Python model (`scripts/areta_model.py`), with its parameters taken from block runs at tt,
gives A-line records of point reflectors from 1 to 15 cm in soft tissue at 10 MHz (`make aline`).
The records are what a 40 MS/s, 10-bit ADC over the 0.3 Vpp output range converts: the model's
noise up to 1.6 GHz folds into its samples, and its quantisation adds 84.6 uVrms. Referred to the
input this is 19.5 uVrms at 32 dB and 28.2 uVrms at 20 dB, so with 10 mV echoes at 1 cm the echo
SNR falls to 0 dB at 3.92 cm (32 dB) to 3.70 cm (20 dB). The 32 dB and 26 dB codes clip at the
output for the nearest reflectors.

## Overload

An echo far above the output range saturates the OTA and leaves a small offset. With a 60 mV,
10 MHz echo source behind the transducer for 1 us at 32 dB and tt (the `overload` run of `make
variants`), the OTA output swings from 0.07 to 1.64 V. The output is back within 20 mV of its
level 0.34 us after the echo, and stays about 6.5 mV low from 1 to 2 us after it, which decays only through the
feedback pseudo-resistor, about 0.1 ms at tt.

![echo SNR against depth, from the model](aline.png)

## Layout

The OTA, the capacitor bank and the reset switch are drawn. The OTA's input pair is
interdigitated in two rows with dummies in its own deep-n-well p-well, and the capacitor bank is
an array of 0.5 pF MiM units with C_S and C_F in common centroid inside a ring of dummies. The C_S and C_F
units have their top plates on the summing node, which carries 143 fF to the substrate.

| cell | size |
|---|---|
| ota | 166.5 x 76.0 um |
| cap_bank | 227.0 x 195.7 um |
| reset_pr | 36.3 x 17.7 um |

![drawn capacitor bank, OTA and reset switch](preamp_core.png)
