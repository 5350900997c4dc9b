# ARETA

ARETA is the echo receive macro of a single-element 10 MHz ultrasound A-mode and Doppler chip in
SKY130. The transducer node reaches a capacitive-feedback preamplifier through a 5 V T/R switch.
The preamplifier is held in reset, with its input capacitor grounded, whenever the switch is open or
the transducer is being discharged, so it keeps its DC operating point through transmit. A
flipped-voltage-follower buffer drives the ADC's 2 pF sampling capacitor, a beta-multiplier bias
feeds every block, and a small sequencer gives a defined power-down and wake-up.

The whole receive path is built on transistors and meets every locked row that a transistor bench
judges, at every corner and temperature and in the ten mismatch samples, with the preamplifier
core (the OTA, the capacitor bank and the reset switch) drawn in Magic, signed off in
`signoff/preamp_core.toml` and simulated from its extraction in every bench of `signoff/areta.toml`.
The sequencer passes its own Icarus bench and reset test and the OpenROAD flow, and the Python
model agrees with the transistors' bandwidth within 1.7%. The noise stretch, the wake-up stretch
at fast_hot and the project's OTA-gain stretch are missed. `doc/datasheet.md` is the datasheet.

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
 sequencer (CLK 40 MHz, PD, TX_EN, G[1:0]) -> bias_en fast sw_on rtz clamp rst READY, latched G -> C_F
```

## Results

Figures on the extracted core (OTA, capacitor bank, reset switch from `make pex`) with the other
blocks as schematics carrying estimated wire loads, and the sequencer as the kit's cells on
transistors. They come from the clean-clone run of `.ci/run` on commit 3ac9019, which ends
SIGNOFF PASS for both `signoff/areta.toml` and `signoff/preamp_core.toml`. signoff
labels every figure of `signoff/areta.toml` "on the schematic" although its run folders hold the
extracted cells (listed as extracted_label). The model's figures are in the Model section, and
`doc/datasheet.md` has every row at every corner.

| row | limit | tt (27 C, or 0 C / 85 C) | over the corners, 0 C and 85 C | bench |
|---|---|---|---|---|
| function_typical, function_corners (echo gain, 32 dB code) | 30.5 to 33.0 dB | 31.89 dB | 31.69 (slow_cold) to 32.02 dB (fast_hot) | system |
| gain error, 20 / 26 / 32 dB codes | within 0.5 dB | +0.24 / +0.18 / +0.06 dB (0 C), +0.22 / +0.16 / +0.03 dB (85 C) | -0.11 dB (32 dB, slow_cold, 85 C) to +0.24 dB (20 dB, fast_hot, 0 C) | gain |
| gain error at 32 dB, ten mismatch samples (project row) | within 0.5 dB | +0.049 to +0.074 dB | | gain |
| OTA open-loop DC gain (stretch, budget 66 dB) | at least 66 dB | 66.0 / 64.7 dB | 62.9 dB (slow_cold, 85 C) to 66.2 dB | ota_gain |
| -3 dB bandwidth at 32 dB | at least 20 MHz | 51.3 / 50.1 MHz | 39.3 MHz (slow_cold, 85 C) to 67.1 MHz | bandwidth |
| input noise, 0.5 to 15 MHz, 32 dB, referred to a source in series with the transducer | at most 15 uVrms | 8.92 / 10.50 uVrms | 8.40 to 11.18 uVrms (slow_cold, 85 C) | noise |
| input noise at tt (stretch), the same source | at most 8 uVrms | 9.42 uVrms, missed | | noise |
| wake-up, PD release to OUT within 5 mV, with the reset open, of the level that it holds 5 us after PD release; it then drifts further, over milliseconds, through the feedback pseudo-resistor | at most 2 us (stretch 1 us) | 1.00 us | 1.00 us (slow_cold), 1.15 us (fast_hot, stretch missed) | system |
| recovery, closing to OUT within 20 mV with the reset open | at most 1.5 us | 0.833 us | 0.831 to 0.833 us; 0.833 us in each mismatch sample | system |
| highest switch junction forward voltage | at most 0.3 V | 0.121 V (Ma drain) | 0.107 to 0.139 V (fast_hot) | system |
| highest gate voltage of a thick-oxide device against its terminals (project row) | at most 5.5 V | 4.69 V | 4.07 to 5.00 V (fast_hot, Mc) | system |
| power-down current, clock running | at most 5 uA | 2.15 uA; 0.41 uA with the clock stopped | 1.67 to 3.81 uA (fast_hot) | powerdown |
| active power, both supplies | at most 12 mW | 8.30 mW | | system |
| phase margin, 20 dB code | at least 55 deg | 75.3 / 75.1 deg | 72.7 deg (fast_hot, 85 C) to 75.9 deg | loop |
| phase margin in reset, 32 dB code, with the pair open and RX clamped, as in TRANSMIT; with the pair closed (BIAS, SETTLE, RETURN, RELEASE) the margin is lower and this figure does not cover it | at least 45 deg | 81.0 / 81.8 deg | 74.5 deg (slow_cold, 0 C) to 81.8 deg | loop |
| buffer loop phase margin into 2 pF, driven by the listening preamplifier | at least 45 deg | 62.9 / 64.1 deg | 62.1 deg (fast_hot, 0 C) to 65.0 deg | buffer_loop |
| beta multiplier start-up | at most 1 us | 0.029 us | 0.023 to 0.038 us (slow_cold) | startup |
| beta multiplier core current after start-up (project row) | at least 80 uA | 161.6 uA | 120.9 uA (slow_cold) to 241.2 uA | startup |
| model bandwidth against the transistors | within 10% | -1.24% | -1.65% (slow_cold) to -0.90% | model |
| sequencer bench failures, unknown outputs after PD | none | 0, 0 | | sequencer |
| setup / hold slack of the routed sequencer, 5% derate | at least 0 ns | | 0.48 / 0.77 ns (slow), 3.51 / 0.17 ns (fast), no route violation | flow |
| TX_EN in power-down: pair's gate during the burst, junctions, gate voltages (project rows) | under 1 V, under 0.3 V, at most 5.5 V | 0.019 V, 0.214 V, 4.52 V | 0.023 V, 0.241 V, 5.26 V (fast_hot); the same with the clock stopped | powerdown_transmit |
| gain code changed while listening: output move, then 20 dB error (project rows) | 5 mV, within 0.5 dB | 0.49 mV, +0.21 dB | 3.38 mV (fast_hot), +0.20 to +0.22 dB | gain_change |
| vcm against its final value when fast falls (project row) | within 5 mV | -0.24 mV | -0.22 mV (slow_cold) | system |
| state durations against the RTL (project row) | no difference | 0 | 0 | system |
| TX_EN during BIAS: vcm, READY, state durations (project rows) | within 5 mV, READY, no difference | met | met at every corner | early_transmit |
| spread of the listening DC level at the ADC, ten samples (project row) | sigma at most 10 mV | 7.78 mV (360 to 383 mV) | | system |

Wake-up and recovery are counted from PD release and from the pair's closing, but only once the
reset is open, so both now include the sequencer's own counts: the reset opens 0.975 to 1.0 us
after PD release and 0.825 us after the closing. At fast_hot the reset's release step decays
through the pseudo-resistor, and the output enters the 5 mV band 1.15 us after PD release, over the
1 us stretch. The ten mismatch samples print VCM 0.859 to 0.881 V and supply current 4.46 to
4.81 mA, and the reset's release steps the output by 3.8 to 5.6 mV (reset_step_mv) in them. The
spread of the ADC's DC level follows VCM's. The clean-clone runs on f3078a8 and cdc9e05 drew
other mismatch samples and gave 9.32 and 4.58 mV sigma, so the ten-sample figure itself varies by
about a factor of two.

The same clean-clone run took 20 minutes 54 seconds on the 8 cores, against the 30 it should
take. The thirteen runs of the whole-circuit bench took 458 to 551 s of analysis each, the slowest at
fast_hot, and no mismatch sample took more than 1.1 times their median.
Alone on the machine, the whole-circuit bench at tt took 7 minutes 44 seconds (`make system` on
3ac9019), against the 6 minutes it should take. The same deck on 7e2e4c6 took about 6 minutes
(360 s of analysis) earlier that day, and side by side the first 2.5 us of the deck of 3ac9019 ran in 0.93 of the time
of 7e2e4c6's (`farm-bench`, two runs each), so the machine had slowed rather than the deck. The
6-minute figure stays listed as system_runtime.

## Use

The project needs ngspice 45, xschem, Magic, Yosys with `read_slang`, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with NumPy,
Matplotlib and pytest, and `signoff`, the project's sign-off command. The layout picture needs
Python with the `klayout` module (`$PYTHON_EXE`). Only a run whose last line is SIGNOFF PASS is
signed off. While rows or parts stand in `signoff/pending`, the run ends SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make system` | builds every netlist and runs the whole-circuit bench at typical |
| `make test` | builds everything, runs the pytest suite and the whole `signoff run` on each configuration in `signoff/` |
| `make matrix` | gain and bandwidth at every code, corner, 0 C and 85 C, recorded in `doc/records/matrix.md` |
| `make variants` | the whole-circuit variants of the review and the overload run, recorded in `doc/records/variants.md` |
| `make aline` | the model's A-line echo records at tt into `build/aline/`, and `doc/aline.png` |
| `make plots` | the datasheet's plots from runs at tt |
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
| sequencer | rtl/sequencer.sv | clk pd tx_en g_in[1:0] bias_en fast sw_on rtz clamp rst ready g[1:0] |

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
| cap_bank | no violation | match | 227.0 x 195.7 um (44425 um2) | 1824 fF |
| reset_pr | no violation | match | 36.3 x 17.7 um (644 um2) | 64 fF |

`make pex` extracts each drawn cell with capacitance only and merges Magic's fingers into one
device per schematic device (`scripts/pex_netlist.py`), into `build/pex/CELL.spice`. Both
configurations simulate these netlists.

The extracted core gives the 20 dB loop of `core_loop` 73.1 to 76.1 degrees of phase margin over
the corners at 0 C and 85 C, with the OTA output at 0.846 to 0.930 V (`signoff run
signoff/preamp_core.toml`, SIGNOFF PASS, in the clean-clone CI run on cb36b6b). Every figure in the results above is from the extracted
core. The design review's table compares the extracted wiring of the OTA with the wire loads its
schematic carried before it was drawn.

C_S has its top plates on inn and its metal3 plates on rx, which the transducer holds, so the
extracted summing node has 143 fF to vss (378 fF with the plates the other way round). The C_F
units keep their top plates on inn.

The drawn reset switch couples inn to out by 3.8 fF, under 1% of C_u, which sits in parallel with
C_F. The layout notes in `doc/notes/` give the floorplans and what was changed on the way.

![drawn capacitor bank, OTA and reset switch](doc/preamp_core.png)

## Sequencer

Counts are cycles of the 40 MHz clock and are parameters of the RTL.

| state | bias_en | fast | sw_on | rtz | clamp | rst | ready | leaves |
|---|---|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 1 | 1 | 1 | 0 | on PD low |
| BIAS | 1 | 1 | 1 | 1 | 1 | 1 | 0 | after 24 cycles |
| SETTLE | 1 | 0 | 1 | 0 | 1 | 1 | 0 | after 12 cycles |
| UNCLAMP | 1 | 0 | 1 | 0 | 0 | 1 | 0 | after 1 cycle |
| LISTEN | 1 | 0 | 1 | 0 | 0 | 0 | 1 | on TX_EN high |
| TRANSMIT | 1 | 1 | 0 | 1 | 1 | 1 | 0 | on TX_EN low |
| RETURN | 1 | 1 | 1 | 1 | 1 | 1 | 0 | after 24 cycles |
| RELEASE | 1 | 0 | 1 | 0 | 1 | 1 | 0 | after 8 cycles, to UNCLAMP |

TX_EN sets a transmit-request flip-flop (the kit's dfbbp) asynchronously. The request opens the pair
and turns on rtz, the clamp and the reset at once, from every state and with or without a clock,
and it is synchronised by two flip-flops before the state register, which moves every state to
TRANSMIT. TRANSMIT clears the request and ends on TX_EN low, synchronised by two more flip-flops.
Asleep, the request is cleared as TX_EN falls, so every awake request runs the whole of TRANSMIT,
RETURN and RELEASE. fast is high in TRANSMIT and RETURN as well as in BIAS, so a transmit that cuts
BIAS short still leaves vcm charged before RELEASE.

PD resets every flip-flop at once through the wake synchroniser, whose release follows two edges
of the free-running clock. Every other flip-flop is clocked through the kit's gating cell
(sky130_fd_sc_hd__dlclkp), enabled from flip-flops: one gate stops the clock in power-down, and a
second one behind it also stops it while the sequencer listens. BIAS lasts as long as RETURN,
because PD clears every flip-flop and a wake-up cannot tell whether the pair closed just before it,
so a PD pulse right after a burst still gives the transducer its whole return to zero. The gain code
G[1:0] is loaded into the sequencer's own register only while fast is high, so a code written while
listening takes effect at the next transmit. PD must be high while the
supplies ramp.

The sequencer's self-checking bench and reset test run in Icarus (`sequencer` bench), and one
script takes it through OpenROAD-flow-scripts for sky130hd (`flow` bench).

## Model

`scripts/areta_model.py` is a small-signal model of the preamplifier: the loop gain from the
OTA's gm, output admittance, load and non-dominant pole, the closed-loop gain from the extracted
capacitor ratio and the buffer's gain, and the input-referred noise from the OTA's `.noise` density
through the capacitive divider, the switch's on-resistance and the transducer's loss. The `model`
bench (`scripts/model_bench.py`) takes its parameters from block runs at the corner, runs the
bandwidth bench's circuit itself, and prints the model's bandwidth against the transistors'.

| figure (model bench) | tt, 27 C | slow_cold, 0 C | fast_hot, 85 C |
|---|---|---|---|
| bandwidth error against the transistors | -0.90 % | -1.40 % | -0.47 % |
| model / transistor bandwidth at 32 dB | 49.97 / 50.43 MHz | 38.63 / 39.18 MHz | 62.74 / 63.04 MHz |
| model gain error, 32 / 26 / 22.5 / 20 dB | +0.13 / +0.22 / +0.24 / +0.25 dB | +0.05 / +0.18 / +0.22 / +0.24 dB | +0.20 / +0.24 / +0.26 / +0.26 dB |
| model input noise at 32 dB | 9.58 uVrms | 9.54 uVrms | 10.08 uVrms |

These are from `signoff sim signoff/areta.toml model --corner CORNER --samples 0` on the merge of
the model. `make aline` uses the model at tt for A-line records: point reflectors every 0.5 cm
from 1 to 15 cm in soft tissue (0.6 dB/cm/MHz each way, 1540 m/s), 7-cycle 10 MHz echoes of 10 mV
at 1 cm falling as 1/depth. The model's output is sampled at 40 MS/s, as the ADC samples it, with
its noise from 0.4 MHz to 1.6 GHz folded into the 0 to 20 MHz band, and quantised by a 10-bit ADC
over the buffer's 0.3 Vpp output range (84.6 uVrms). Referred to the input, the noise is
19.5 uVrms at 32 dB and 28.2 uVrms at 20 dB, where the wider bandwidth folds more noise and the
ADC adds more. The echo SNR falls to 0 dB at 3.92 cm (32 dB) to 3.70 cm (20 dB), and the 32 and
26 dB codes clip at 1 cm (`make aline` on d3623f3, recorded in `doc/records/aline.md`).

![echo SNR against depth](doc/aline.png)

## Benches

Benches are plain ngspice decks in `benches/`. The transducer is the Butterworth-Van Dyke model
(2.5 nF in parallel with 8.5 ohm, 0.34 uH and 0.75 nF), the pulser is a 4 ohm source with 2 ns
edges that is at high impedance before and after its burst, and logic inputs come through 50 ohm
with 1 ns edges. Where a figure needs more than `meas`, a Python script in `scripts/` reads the
deck's waveforms; each has its tests in `tests/`.

| bench | figures |
|---|---|
| system | echo_gain_db, wakeup_us, recovery_us, junction_forward_v, gate_stress_v with each thick-oxide device's own figure, active_mw, vcm_error_mv, sequence_errors, reset_step_mv, out_dc_mv, vcm_v, supply_ma |
| early_transmit | TX_EN rising four cycles after PD release: vcm_charged, ready_at_end, sequence_errors |
| powerdown_transmit | TX_EN raised in power-down, on one macro with the clock running and one with it stopped: the pair's gate during the burst, junction forward voltages, the largest gate voltage of Ma, Mb and Mc against their terminals, the pair closed again |
| gain_change | the gain code changed from 00 to 11 while listening, then a transmit: change_step_mv, error_20db |
| gain | error_20db, error_26db, error_32db, buffer_gain |
| ota_gain | ota_dc_gain_db (open loop at the closed-loop operating point) |
| bandwidth | f3db_mhz |
| noise | input_uvrms, with the largest device contributions |
| loop | phase_margin_deg, reset_phase_margin_deg |
| buffer_loop | phase_margin_deg (the worse of the 32 dB and 20 dB codes, the buffer driven by the listening preamplifier), each code's margin and crossover, buffer_gain |
| startup | settle_us, ref_ua (the core current after start-up), vcm_settle_mv |
| powerdown | supply_ua, per supply pin, with the clock running and stopped |
| model | the Python model against the transistors: bandwidth_error_pct, the model's gain errors, bandwidths and noise |
| sequencer | failures of the self-checking Icarus bench on the RTL and the gate netlist, unknown_outputs of the reset test |
| flow | setup and hold slack of the routed sequencer at the slow and fast corners with a 5% derate, route_violations |

The whole-circuit bench reads OUT from the ADC's sampling capacitor 6 ns after each falling clock
edge. Wake-up and recovery count from PD release and from the pair's closing, but look at the
output only once the reset is open, so the reset cannot hold the output inside its band for them. It gives a wake-up time only when vcm is within 5 mV of its final DC value (the divider tap it
settles to) at the moment fast falls, because a frozen vcm error decays over milliseconds. It also
checks the state durations of the sequencer on transistors, since a numerical upset of a
flip-flop gives plausible but wrong waveforms.

The benches that run the sequencer (system, early_transmit, powerdown, powerdown_transmit,
gain_change) cap the step at 1 ns with `trtol=1`, which gives the figures of a 0.2 ns cap at every
corner. With ngspice's default trtol any larger cap let the sequencer's counter lose or gain counts
without an error (see the note on the whole-circuit time step).

Both configurations set ngspice's gmin to 1e-15 S, because the default 1e-12 S across every
junction moves inn, which only the pseudo-resistor holds. The benches that run the sequencer set
it back to 1e-12 S with abstol at 100 pA in their control section, because at 1e-15 they stopped
at slow_cold (see the note on gmin in the sequencer's
transients). Every well junction (the OTA's, the bias's, the T/R switch's and the buffer's) is
simulated as its capacitance at bias, because the kit's well diodes stop ngspice's transients
(see the note on the well diode); the system bench reads their forward voltage from the nodes.

ngspice has no periodic noise analysis, so the noise figure comes from `.noise` with the circuit
held in its listening state. The kit's model gives a fully-on nfet_g5v0d10v5 negative thermal
noise, so the T/R switch pair is replaced in the noise sum by the thermal noise of its measured
on-resistance, and the bench prints both.

The design review table is in `doc/design_review.rst`, and each design failure met so far has a
short note in `doc/notes/`.
