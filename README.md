# ARETA

ARETA is the echo receive macro of a single-element 10 MHz ultrasound A-mode and Doppler chip in
SKY130. The transducer node reaches a capacitive-feedback preamplifier through a 5 V T/R switch.
The preamplifier is held in reset, with its input capacitor grounded, whenever the switch is open or
the transducer is being discharged, so it keeps its DC operating point through transmit. A
flipped-voltage-follower buffer drives the ADC's 2 pF sampling capacitor, a beta-multiplier bias
feeds every block, and a small sequencer gives a defined power-down and wake-up.

The whole receive path is built as first-cut transistors and works at the typical corner. Corners,
mismatch, the model and the sequencer's own checks are not done yet; `signoff/pending` lists them
with every figure that is not met. The preamplifier core (the OTA, the capacitor bank and the reset
switch) is drawn in Magic and signed off in `signoff/preamp_core.toml`, and every bench of
`signoff/areta.toml` simulates its extracted netlist.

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
 sequencer (CLK 40 MHz, PD, TX_EN) -> bias_en fast sw_on rtz clamp rst READY
```

## Results

Every figure below is from the schematic with estimated wire loads, at the typical corner (tt,
1.8 V and 5.0 V, 27 C, or 0 C and 85 C where the row asks for both temperatures). They come from
the whole `signoff run signoff/areta.toml` on commit 9f2c086 (22 December). The vcm rows come from
the corrected frozen-vcm check run on the waveforms of that run (see the notes). No figure in this table is from an extracted layout or from the model.

| row | limit | figure at tt | bench |
|---|---|---|---|
| function_typical (echo gain, 32 dB code) | 30.5 to 33.0 dB | 31.97 dB | system |
| gain error, 20 / 26 / 32 dB codes | within 0.5 dB | +0.08 / +0.06 / +0.00 dB (0 C), +0.05 / +0.02 / -0.07 dB (85 C) | gain |
| OTA open-loop DC gain at the operating point (budget 66 dB) | not a row | 67.7 dB (0 C), 64.4 dB (85 C) | gain (moved to ota_gain) |
| buffer small-signal gain at 5 MHz (budget 0.980) | not a row | 0.988 | gain |
| -3 dB bandwidth at 32 dB | at least 20 MHz | 120.0 MHz (0 C), 122.6 MHz (85 C) | bandwidth |
| input noise, 0.5 to 15 MHz, 32 dB | at most 15 uVrms | 12.0 uVrms (0 C), 14.8 uVrms (85 C), 12.7 uVrms (27 C, stretch 8) | noise |
| wake-up, PD release to OUT within 5 mV | at most 2 us | 0.25 us | system |
| recovery, closing to OUT within 20 mV | at most 1.5 us | 0.01 us | system |
| highest switch junction forward voltage | at most 0.3 V | 0.20 V (Ma drain) | system |
| power-down current, clock running | at most 5 uA | -0.0035 uA (the clock source supplies the difference), 0.0016 uA with the clock stopped | powerdown |
| active power, both supplies | at most 12 mW | 5.11 mW | system |
| phase margin, 20 dB code | at least 55 deg | 56.3 deg (0 C), 57.4 deg (85 C) | loop |
| phase margin in reset, 32 dB code | at least 45 deg | 68.1 deg (0 C), 67.8 deg (85 C) | loop |
| buffer loop phase margin into 2 pF | at least 45 deg | 61.0 deg (0 C), 61.4 deg (85 C) | buffer_loop |
| beta multiplier start-up | at most 1 us | 0.053 us | startup |
| vcm against its final value when fast falls | within 5 mV | -0.73 mV | system |
| TX_EN during BIAS: vcm when fast falls after RETURN | within 5 mV | -0.69 mV | early_transmit |

The same run covers slow_cold (ss, 1.62 V and 4.5 V, 0 C) and fast_hot (ff, 1.98 V and 5.5 V,
85 C), each at 0 C and 85 C where a row asks for both. Over those the gain errors stay within
-0.33 dB (32 dB code, slow_cold at 85 C), the bandwidth is at least 97.8 MHz, the 20 dB phase
margin is at least 55.1 deg (fast_hot at 0 C), the reset margin at least 50.3 deg and the buffer
margin at least 59.0 deg. Noise misses its limit at fast_hot and 85 C (26.3 uVrms), and that row
stands in `signoff/pending`.

## Use

The project needs ngspice 45, xschem, Magic, Yosys with `read_slang`, the sky130A PDK under
`$PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. The layout
picture needs Python with the `klayout` module (`$PYTHON_EXE`). Only a run whose last
line is SIGNOFF PASS is signed off. While rows or parts stand in `signoff/pending`, the run ends
SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make system` | builds every netlist and runs the whole-circuit bench at typical |
| `make test` | builds everything, runs the pytest suite and the whole `signoff run` on each configuration in `signoff/` |
| `make layout_picture` | renders the drawn cells into `doc/preamp_core.png` |

`make` alone netlists the xschem cells into `build/xschem/`, synthesises the sequencer to
sky130_fd_sc_hd cells in `build/sequencer/`, runs the layout scripts into `build/layout/` and
extracts the drawn cells into `build/pex/`.

## Blocks

Leaf cells are xschem schematics in `cells/`, with the reason for each size beside the device.
The levels above are hand-written SPICE in `spice/`. The sequencer is SystemVerilog in `rtl/`,
synthesised by Yosys and turned into a transistor-level netlist of kit cells by
`scripts/verilog_to_spice.py`, which adds junction areas to the cells and an estimated wire load to
every net (see the note on the sequencer's netlist loads).

| block | file | ports |
|---|---|---|
| T/R switch | cells/tr_switch.sch | tx rx sw_g rtz_g clamp vdd5 vss |
| level shifter (two instances) | cells/level_shifter.sch | in out vdd vdd5 vss |
| OTA | cells/ota.sch | inp inn out nbias pbias ncas pcas pd vdd vss |
| capacitor bank | cells/cap_bank.sch | rx inn out g0 g1 vdd vss |
| pseudo-resistor and reset switch | cells/reset_pr.sch | inn out rst rstb vdd vss |
| buffer | cells/fvf_buffer.sch | in out nbias pd vdd vss fb_drive fb_gate |
| bias | cells/beta_bias.sch | bias_en fast nbias pbias ncas pcas vcm vdd vss |
| preamplifier | spice/preamp.spice | rx out g0 g1 rst pd nbias pbias ncas pcas vcm vdd vss |
| receive path, macro | spice/areta.spice | tx out clk pd tx_en g1 g0 ready vdd vdd5 vss |
| sequencer | rtl/sequencer.sv | clk pd tx_en bias_en fast sw_on rtz clamp rst ready |

The buffer's `fb_drive` and `fb_gate` close its local loop. The level above joins them, and the
`buffer_loop` bench breaks the loop there with its probe.

| G[1:0] | C_F | gain |
|---|---|---|
| 00 | C_u | 32 dB |
| 01 | 2 C_u | 26 dB |
| 11 | 4 C_u | 20 dB |
| 10 | 3 C_u | 22.5 dB |

## Layout

The preamplifier core is laid out by one Magic Tcl script per cell in `layout/`, from the kit's
device generators, into `build/layout/CELL.gds`. `signoff/preamp_core.toml` (kind analog) judges
the drawn cells and the `core_loop` bench, the 20 dB loop of `loop` with the buffer, bias, T/R
switch and level shifters included as schematics by the deck itself. `signoff/areta.toml` gives the
three cells their layouts too, so its benches run on the extracted core.

| cell | DRC | LVS | area | wiring |
|---|---|---|---|---|
| ota | no violation | match | 166.5 x 76.0 um (12650 um2) | 2353 fF |
| cap_bank | no violation | match | 227.0 x 195.7 um (44425 um2) | 2025 fF |
| reset_pr | no violation | match | 36.3 x 17.7 um (644 um2) | 64 fF |

`make pex` extracts each drawn cell with capacitance only and merges Magic's fingers into one
device per schematic device (`scripts/pex_netlist.py`), into `build/pex/CELL.spice`. Both
configurations simulate these netlists.

The extracted core gives the 20 dB loop 73.2 to 76.0 degrees of phase margin over the corners at
0 C and 85 C, with the OTA output at 0.846 to 0.930 V. The same bench on the schematics gives 72.2
to 75.7 degrees with the OTA output within 0.5 mV of those levels. The short areta benches give the following
at tt on the extracted core, at 0 C and 85 C. They were not rerun on the schematics at the present
sizes, and gain, system, early-transmit, power-down and start-up have not been run on this layout.

| figure | extracted core |
|---|---|
| phase margin, 20 dB code | 75.6 / 75.5 deg |
| reset phase margin, 32 dB code | 81.2 / 82.1 deg |
| input noise, 32 dB | 9.01 / 10.60 uVrms (9.51 uVrms at 27 C) |
| -3 dB bandwidth, 32 dB | 50.4 / 49.3 MHz |
| midband gain, 32 dB code | 31.95 / 31.94 dB |

The drawn reset switch couples inn to out by 3.8 fF, under 1% of C_u, which sits in parallel with
C_F. The layout notes in `doc/notes/` give the floorplans and what was changed on the way.

![drawn capacitor bank, OTA and reset switch](doc/preamp_core.png)

## Sequencer

Counts are cycles of the 40 MHz clock and are parameters of the RTL.

| state | bias_en | fast | sw_on | rtz | clamp | rst | ready | leaves |
|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 1 | 1 | 1 | 0 | on PD low |
| BIAS | 1 | 1 | 1 | 1 | 1 | 1 | 0 | after 12 cycles |
| SETTLE | 1 | 0 | 1 | 0 | 1 | 1 | 0 | after 12 cycles |
| UNCLAMP | 1 | 0 | 1 | 0 | 0 | 1 | 0 | after 1 cycle |
| LISTEN | 1 | 0 | 1 | 0 | 0 | 0 | 1 | on TX_EN high |
| TRANSMIT | 1 | 1 | 0 | 1 | 1 | 1 | 0 | on TX_EN low |
| RETURN | 1 | 1 | 1 | 1 | 1 | 1 | 0 | after 24 cycles |
| RELEASE | 1 | 0 | 1 | 0 | 1 | 1 | 0 | after 8 cycles, to UNCLAMP |

TX_EN high moves every state but OFF to TRANSMIT at the next clock edge. fast is high in TRANSMIT
and RETURN as well as in BIAS, so a transmit that cuts BIAS short still leaves vcm charged before
RELEASE. PD, masked while TX_EN is high, gates the clock at its input and holds every flip-flop in
reset; its release is synchronised by two flip-flops.

## Benches

Benches are plain ngspice decks in `benches/`. The transducer is the Butterworth-Van Dyke model
(2.5 nF in parallel with 8.5 ohm, 0.34 uH and 0.75 nF), the pulser is a 4 ohm source with 2 ns
edges that is at high impedance before and after its burst, and logic inputs come through 50 ohm
with 1 ns edges. Where a figure needs more than `meas`, a Python script in `scripts/` reads the
deck's waveforms; each has its tests in `tests/`.

| bench | figures |
|---|---|
| system | echo_gain_db, wakeup_us, recovery_us, junction_forward_v, active_mw, vcm_error_mv, sequence_errors |
| early_transmit | TX_EN rising four cycles after PD release: vcm_charged, ready_at_end, sequence_errors |
| gain | error_20db, error_26db, error_32db, buffer_gain |
| ota_gain | ota_dc_gain_db (open loop at the closed-loop operating point) |
| bandwidth | f3db_mhz |
| noise | input_uvrms, with the largest device contributions |
| loop | phase_margin_deg, reset_phase_margin_deg |
| buffer_loop | phase_margin_deg, buffer_gain |
| startup | settle_us, vcm_settle_mv |
| powerdown | supply_ua, per supply pin, with the clock running and stopped |

The whole-circuit bench reads OUT from the ADC's sampling capacitor 6 ns after each falling clock
edge. It gives a wake-up time only when vcm is within 5 mV of its final DC value (the divider tap it
settles to) at the moment fast falls, because a frozen vcm error decays over milliseconds. It also
checks the state durations of the sequencer on transistors, since a numerical upset of a
flip-flop gives plausible but wrong waveforms.

ngspice has no periodic noise analysis, so the noise figure comes from `.noise` with the circuit
held in its listening state. The kit's model gives a fully-on nfet_g5v0d10v5 negative thermal
noise, so the T/R switch pair is replaced in the noise sum by the thermal noise of its measured
on-resistance, and the bench prints both.

The design review table is in `doc/design_review.rst`, and each design failure met so far has a
short note in `doc/notes/`.
