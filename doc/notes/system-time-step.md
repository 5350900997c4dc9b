# Time step and run time of the whole-circuit bench

The whole-circuit bench runs the gate-level sequencer on transistors beside the analog path, and
the logic sets its cost. On a 2 us piece of the deck the sequencer alone took 44 s and the analog
path alone, in its listening state, 5 s. Together they needed about twice as many Newton
iterations per time point as the logic alone.

We first limited the step to 0.5 ns. A full run then gave a BIAS state of 32 cycles and a SETTLE of
8 cycles, where the RTL gives 12 and 12, while a run of the same deck cut to 1.3 us kept the right
counts. The flip-flops lost state without any error from the simulator. At 0.2 ns the counts were
right in every run we made, and the Newton iterations per time point fell from about 7 to 3.6, so
the cost rose less than the number of time points. The bench now checks the state durations
(BIAS 12, SETTLE with UNCLAMP 13, RETURN 24, RELEASE with UNCLAMP 9 cycles), and the project row
sequence_counts fails on any difference.

## First round

Each setting was tried on a short piece of the deck at tt, with the plain kit cells:

| setting | outcome |
|---|---|
| step limited to 2 ns, trtol 25 | half the iterations, but the full run was wrong: PD, TX_EN and the sequencer outputs toggled at random |
| step limited to 2 ns or 5 ns, default trtol | no faster than 0.5 ns, because the clock edges set the step |
| Gear integration, 2 ns | 70% more iterations |
| device bypass, 0.2 ns | no fewer iterations, no faster |
| kit cells extracted with their junctions and wiring, 0.5 ns | 33% more iterations than the plain cells at 0.2 ns |
| the same at 1 ns | 30% fewer iterations, but fast rose on a falling clock edge |
| timeline cut from 11.8 us to 10.55 us | kept |

## Second round, with junction areas and wire loads

The sequencer netlist now carries junction areas and estimated wire loads (see the note on the
sequencer's netlist loads). Every bench now prints its transient iterations, time points and
rejected points (`rusage`), and we judge settings by those counts, because the seconds per
iteration of one deck moved by up to 50% with the load that other sessions put on the machine. Stopped runs give the CPU seconds spent. The full runs below are hand runs of the deck
that `signoff sim signoff/areta.toml system --corner CORNER --samples 0` writes, with the run
folder's ngspice init, and the short runs are the same deck stopped at 1.5 us (PD release, BIAS,
SETTLE and 0.7 us of listening).

| run | corner | step limit | iterations | time points | rejected | iterations per point | seconds |
|---|---|---|---|---|---|---|---|
| full, plain cells | tt | 0.2 ns | 300350 | 62720 | 1726 | 4.79 | 2056 s |
| full, plain cells | slow_cold | 0.2 ns | 282219 | 61296 | 920 | 4.60 | 1898 s |
| full, plain cells | fast_hot | 0.2 ns | 217675 | 58510 | 316 | 3.72 | 1535 s |
| full | tt | 0.2 ns | 259321 | 61393 | 1227 | 4.22 | 1954 s |
| full | slow_cold | 0.2 ns | 289864 | 61559 | 1043 | 4.71 | 2274 s |
| full | fast_hot | 0.2 ns | 222617 | 58683 | 378 | 3.79 | 1930 s |
| full | tt | 0.5 ns | not finished | | | | stopped at 1368 s |
| full, no interpolation | tt | 1 ns | not finished | | | | stopped at about 1900 s |
| short | tt | 0.2 ns | 31852 | 8586 | 138 | 3.71 | 267 s |
| short, abstol 1e-10, vntol 1e-5 | tt | 0.2 ns | 33035 | 8754 | 191 | 3.77 | 228 s |
| short | tt | 0.3 ns | not finished | | | | stopped at 812 s |
| short, itl4 20 | tt | 0.2 ns | 31852 | 8586 | 138 | 3.71 | 194 s |
| short, trtol 3 | tt | 0.2 ns | 49130 | 9741 | 565 | 5.04 | 289 s |
| short, no interpolation | tt | 1 ns | 56900 | 5099 | 883 | 11.2 | 384 s |

The plain-cell rows come from `signoff sim signoff/areta.toml system --samples 0 -j 3` before the
netlist change. The junctions and wire loads take 14% of the iterations away at tt and add 3% at
slow_cold and 2% at fast_hot. They do not make a larger step usable. Above 0.2 ns Newton fails after the
clock edges far more often, one step in six is rejected at 1 ns, and the run costs more than at
0.2 ns, so 0.2 ns stays. The looser tolerances gave no fewer iterations on the short run, a Newton limit of 20
iterations a step (itl4) gave exactly the counts of the default 10, and a tighter truncation
tolerance (trtol 3) gave 54% more iterations.

With 1 ns the points gather after both clock edges (about 15 in the 2 ns after the rising edge and
12 after the falling edge) and the step stays near 0.4 ns through the low half of the clock, where
the flip-flops' master latches are open.

## Figures against the 0.2 ns runs

Figures from the full runs above, plain cells against the new netlist, both at 0.2 ns. The state
durations are in clock cycles.

| figure | tt plain | tt loads | slow_cold plain | slow_cold loads | fast_hot plain | fast_hot loads |
|---|---|---|---|---|---|---|
| echo_gain_db | 31.97 | 31.99 | 31.95 | 31.95 | 32.04 | 32.02 |
| wakeup_us | 0.25 | 0.65 | 0.30 | 0.30 | 0.20 | 0.20 |
| recovery_us | 0.0103 | 0.0102 | 0.1095 | 0.1091 | 0.0105 | 0.0105 |
| junction_forward_v | 0.2002 | 0.2001 | 0.1781 | 0.1778 | 0.2285 | 0.2284 |
| active_mw | 5.114 | 5.124 | 3.569 | 3.585 | 7.715 | 7.715 |
| vcm_error_mv | -0.735 | -0.733 | -0.481 | -0.453 | -0.622 | -0.505 |
| BIAS | 11.99 | 11.99 | 11.99 | 11.98 | 12.00 | 12.00 |
| SETTLE with UNCLAMP | 13.00 | 12.99 | 12.99 | 12.99 | 12.99 | 12.99 |
| RETURN | 23.94 | 23.94 | 23.94 | 23.95 | 23.93 | 23.95 | 23.95 | 23.95 |
| RELEASE with UNCLAMP | 9.00 | 8.99 | 8.99 | 8.99 | 8.99 | 8.99 |
| sequence_errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

The wake-up at tt moved because the output in reset sits at the edge of its 5 mV band (see the note
on the wake-up band). The active power rose by 16 uW at slow_cold, about what the added
capacitance draws from the 40 MHz clock.

The early-transmit bench keeps the 0.2 ns step and its 4.5 us. We tried ending it at 3.1 us, 1.2 us
after the reset releases. The first 3.1 us are the same run, and the 3.1 us run at tt gave exactly
the figures of the 4.5 us run cut there, except the output spread, which is taken over the last
microsecond. At tt that spread moves between 2.5 mV and 3.7 mV from one window to the next, but at
fast_hot the output still settles and the spread falls from 0.94 mV (window ending at 3.1 us) to
0.36 mV (ending at 4.5 us). The shorter run would have changed that figure, so it was not kept.

| figure | tt plain | tt loads | slow_cold plain | slow_cold loads | fast_hot plain | fast_hot loads |
|---|---|---|---|---|---|---|
| vcm_error_mv | -0.692 | -0.650 | -0.569 | -0.535 | -0.625 | -0.483 |
| vcm_charged | 1 | 1 | 1 | 1 | 1 | 1 |
| ready_at_end | 1 | 1 | 1 | 1 | 1 | 1 |
| RETURN | 23.94 | 23.94 | 23.95 | 23.93 | 23.95 | 23.95 |
| RELEASE with UNCLAMP | 9.00 | 9.00 | 8.98 | 8.99 | 8.99 | 8.99 |
| sequence_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| out_spread_mv | 2.79 | 3.53 | 2.41 | 2.76 | 0.32 | 0.36 |

## Mismatch sample 6

Sample 6 is slow in its first 1.5 us with or without the junctions and wire loads, so the floating
nodes of the flip-flops were not its cause. Its vcm and supply current are those the review found,
and its output sits about 65 mV higher than in sample 1. Short runs of the samples, at tt with the new
netlist (sample 6 also with the plain cells), read vcm and the supply current as the mean over 1.2 us
to 1.5 us, while listening:

| run | iterations | time points | rejected | iterations per point | seconds | vcm | supply current |
|---|---|---|---|---|---|---|---|
| no mismatch | 31852 | 8586 | 138 | 3.71 | 267 s | 0.862 V | 2.85 mA |
| sample 1 | 29484 | 8427 | 92 | 3.50 | 174 s | 0.828 V | 2.49 mA |
| sample 2 | 31601 | 8483 | 92 | 3.73 | 180 s | 0.813 V | 2.30 mA |
| sample 3 | 32401 | 8553 | 111 | 3.79 | 288 s | 0.836 V | 2.66 mA |
| sample 4 | 50479 | 9135 | 307 | 5.53 | 412 s | 0.852 V | 2.63 mA |
| sample 5 | 31919 | 8574 | 132 | 3.72 | 248 s | 0.851 V | 2.62 mA |
| sample 6 | 180414 | 13551 | 1398 | 13.31 | 1336 s | 0.907 V | 3.52 mA |
| sample 6, plain cells | 181986 | 13679 | 1437 | 13.30 | 1316 s | 0.907 V | 3.51 mA |
| sample 7 | 62813 | 9531 | 438 | 6.59 | 451 s | 0.870 V | 2.98 mA |
| sample 8 | 31221 | 8515 | 108 | 3.67 | 228 s | 0.838 V | 2.46 mA |
| sample 9 | 34034 | 8652 | 166 | 3.93 | 249 s | 0.856 V | 2.98 mA |
| sample 10 | 100870 | 10904 | 779 | 9.25 | 505 s | 0.850 V | 2.68 mA |

The samples spread over 0.813 V to 0.907 V of vcm and 2.30 mA to 3.52 mA of supply current. Four
of them need more than 5 iterations a point in this window (4, 7, 10 and 6). Sample 10 needs 9.3
with a vcm and a current close to the others, so the hot bias of sample 6 is not the only way into
these Newton failures. We wrote every node of sample 10 and of the run without mismatch over 0.2 us to 0.6 us
(step limit 0.2 ns, no interpolation) and summed the voltage steps that reverse from one time point
to the next. The flip-flops' internal clock and data nodes lead that sum in both runs by about the
same amount. Among the analog nodes the buffer output and the OTA output reverse 30% to 40% more in
sample 10, which points at the output stage and the sampler but does not prove it.

The full ten-sample run (`signoff sim signoff/areta.toml system --corner tt`) was not made in this
round, because sample 6 alone would need about 50 minutes of CPU on the shared machine (its first
1.5 us above, then the rest at the pace of the plain run).

## Run time per bench

Seconds of analysis as ngspice's `rusage` reports them, with transient iterations and time points,
before and after this round. Other sessions shared the 8 cores throughout, so the seconds carry
up to 50% of noise and the counts are the firmer measure. "Hand run" is the deck that `signoff
sim` writes, run with the run folder's ngspice init. The gain rows add the three transients and,
before, the open-loop sweep. The power-down rows add its two transients.

| bench | corner | before | after | made by |
|---|---|---|---|---|
| system | tt | 2056 s, 300350 iterations, 62720 points | 1954 s, 259321, 61393 | before `signoff sim signoff/areta.toml system --samples 0 -j 3`, after a hand run |
| system | slow_cold | 1898 s, 282219, 61296 | 2274 s, 289864, 61559 | the same |
| system | fast_hot | 1535 s, 217675, 58510 | 1930 s, 222617, 58683 | the same |
| early_transmit | tt | 970 s, 150579, 27663 | 1092 s, 142504, 27378 | hand runs |
| early_transmit | slow_cold | 774 s, 142735, 26916 | 923 s, 141045, 26847 | hand runs |
| early_transmit | fast_hot | 533 s, 84699, 24676 | 662 s, 93397, 24979 | hand runs |
| gain | tt, 0 C | 823 s, 912716 in the sweep and 27014 in the transients | 15.7 s, 27031, 9035 | before a hand run, after `signoff sim signoff/areta.toml gain --samples 0 -j 1` |
| gain | tt, 85 C | not run | 13.7 s, 27065, 9030 | the same |
| gain | slow_cold, 0 C | not run | 13.7 s, 27044, 9030 | the same |
| gain | slow_cold, 85 C | not run | 15.1 s, 27086, 9030 | the same |
| gain | fast_hot, 0 C | not run | 17.0 s, 27094, 9037 | the same |
| gain | fast_hot, 85 C | not run | 14.3 s, 27012, 9029 | the same |
| ota_gain | every corner, 0 C and 85 C | part of gain | 9.7 s to 42.0 s, 47009 to 218199 iterations in the sweep | `signoff sim signoff/areta.toml ota_gain --samples 0 -j 1` |
| powerdown | tt | 527 s, 49973, 21774 | 221 s, 31694, 12720 | before a hand run, after `signoff sim signoff/areta.toml powerdown --samples 0 -j 1` |
| powerdown | slow_cold | not run | 198 s, 30665, 12717 | the same |
| powerdown | fast_hot | not run | 321 s, 31541, 12714 | the same |

The gain bench's figures did not move: at tt and 0 C the hand run of the old deck gave
error_32db 0.00332, error_26db 0.05819, error_20db 0.07516 and buffer_gain 0.98793, and the new
deck 0.00332, 0.05819, 0.07516 and 0.98793. The OTA gain read 67.730 dB in the old deck and
67.734 dB on its own, which is the noise of a derivative taken on a 10 uV grid. In the power-down
bench the run with the clock stopped now takes 1830 points instead of 10884 and gives 0.001604 uA
against 0.001606 uA at tt, and the run with the clock keeps its step and its figure
(-0.003702 uA against -0.003703 uA). A 1 ns step there moved that figure to +0.0098 uA, so it was
not kept.

The whole CI was not run in this round, so its time on 8 cores is not known. The gain bench had
been the largest share after the whole-circuit bench (twelve runs with the planted fault), and
mismatch sample 6 still sets the tail.

## The whole run with the drawn core, and two more settings

The whole `signoff run signoff/areta.toml` on a6f84e4 (drawn core extracted, eight runs at a
time on the 8 cores) took 4432 s in its spec check, 74 minutes, against the 30 of the issue. The
thirteen whole-circuit runs set it: 1637 s (fast_hot) to 2317 s (sample 1) each, with the ten
samples between 1871 and 2317 s (median 2158 s), so no sample is more than 1.1 times their median any more
(sample 6: 1972 s, 4.1 iterations a point, against 13.3 before the bias core was widened).
Whole-circuit runs at tt take 62.7k points, 4.4 iterations a point.

Two settings were tried on the whole-circuit deck after it, each against the deck at its 0.2 ns cap
with the same gmin and abstol (hand runs of the decks that signoff wrote, three or more runs
sharing the machine):

| setting | tt | fast_hot | slow_cold |
|---|---|---|---|
| 0.2 ns cap, 1 ns clock edges (the deck) | 1733 s, 250710 iterations, 62538 points | 1362 s, 192875, 58325 | 1525 s, 216507, 59497 (`signoff sim`) |
| 1 ns cap, 0.2 ns clock edges | 1176 s, 166001, 30558 | 1670 s, 243442, 37732 | 1147 s, 160676, 28095 |

With 0.2 ns edges the step can grow between edges (66 points a clock period against 150), but the
figures moved: wake-up 5.22 us against 0.225 us and echo gain 32.47 against 31.85 dB at tt, a
reset step of -11.0 mV against +4.2 mV and wake-up 2.57 us at slow_cold, and no figures at all at
fast_hot. It was not kept. ngspice's device bypass (`option bypass=1`) ran the first 0.8 us at tt
in 238 s against 296 s with 5% more iterations and moved the output by 1 mV at the end, so it was
not kept either. A clock written as a PWL with a corner every 0.1 ns along its edges and a 2 ns
cap took 14353 points and 8 iterations a point over the first 2 us, against 7177 points at a
0.5 ns cap, because ngspice restarts its step after every corner.

None of these brings the whole CI near 30 minutes: the thirteen whole-circuit runs alone need about
27000 s of one core under the eight-way load. The sequencer's clocked netlist sets the step from
the first clock edge to the last, so the way that is left is in the sequencer (stopping its clock
while it listens, the next issue's work on the clock gate) or in fewer clock periods per run.

## The kit's well diodes

The largest saving of the round came from outside the time step. The T/R switch's and the
buffer's wells were the kit's diodes, which stopped one mismatch sample on the 5 V supply's
current and cost Newton iterations in every run (see the note on the well diode). With the four
wells as their junction capacitance, the clean-clone run of `.ci/run` on cb36b6b took 40 minutes
46 seconds, against 76 minutes for the CI of the submission before, with the same 0.2 ns cap:

| run | whole-circuit runs | iterations a point | spec check |
|---|---|---|---|
| whole `signoff run` on a6f84e4 (kit diodes) | 1637 to 2317 s | 4.1 to 4.7 | 4432 s |
| clean-clone CI on cb36b6b (capacitors) | 1075 to 1222 s | 3.3 to 3.4 | 2343 s |

The slowest single run is mismatch sample 1 (1222 s), and no sample is more than 1.06 times the
samples' median (1159 s). The whole CI is still 11 minutes over its 30.

## The repaired sequencer, and trtol

The repaired sequencer has 1036 transistors against 661, because it synchronises TX_EN and the
request and latches the gain code, and its clock stops while it listens. At the 0.2 ns cap the
system bench at tt took 57791 points at 2.81 iterations a point (3.3 before), and 833 s of analysis
with four runs sharing the machine.

The cap was tried again, each time with the print step equal to the cap so that `option interp`
writes true grid points. With ngspice's default trtol, a 0.5 ns cap gave 21.94 cycles of RETURN and
a 1 ns cap 32.92, against 24, with no error from the simulator: the sequencer's counter still loses
or gains counts when a step spans a clock edge. With `trtol=1` the truncation error follows the
flip-flops' switching, and every state duration was right. Device bypass moved the figures badly
(wake-up 4.55 us against 0.225 us at tt) and was dropped.

| system bench | 0.2 ns cap | 1 ns cap, trtol=1 |
|---|---|---|
| tt: points, iterations, analysis | 57791, 162505, 833 s | 31182, 110204, 667 s |
| slow_cold | 57555, 162718, 819 s | 31109, 111079, 523 s |
| fast_hot | 57669, 166915, 843 s | 32518, 117607, 586 s |
| tt: wake-up, recovery, echo gain | 0.225 us, 0.0347 us, 31.872 dB | 0.225 us, 0.0346 us, 31.869 dB |
| tt: output DC, reset step, junction | 368.84 mV, 3.70 mV, 0.1239 V | 369.11 mV, 4.00 mV, 0.1237 V |
| slow_cold: wake-up, recovery, echo gain | 0.275 us, 0.1083 us, 31.667 dB | 0.275 us, 0.1083 us, 31.673 dB |
| slow_cold: output DC, reset step, junction | 323.66 mV, 3.02 mV, 0.1077 V | 323.63 mV, 3.01 mV, 0.1083 V |
| fast_hot: wake-up, recovery, echo gain | 0.800 us, 0.0101 us, 32.006 dB | 0.800 us, 0.0102 us, 32.001 dB |
| fast_hot: output DC, reset step, junction | 460.49 mV, 2.23 mV, 0.1421 V | 460.45 mV, 2.30 mV, 0.1425 V |

The early-transmit, gain-change and power-down-transmit benches agreed as closely at tt (closing,
vcm, junctions and the 20 dB echo within 0.13 ns, 0.05 mV, 0.1 mV and 0.003 dB). Every bench that
runs the sequencer now caps the step at 1 ns with trtol=1. The analysis times above come from runs
that shared the machine with three to five others, so they compare within a row only roughly; the
iteration counts fall by a third.

## The second clock gate

The clean-clone CI on f3078a8 took 29 minutes 16 seconds with the 1 ns cap, but its power-down row
failed (6.7 uA at fast_hot, see the note on the sequencer's design). With the synchronisers behind
a second gating cell (4fb7618) the row holds, and the whole-circuit run at tt took 139347
iterations over 34667 points against 110686 over 31312, so the clean-clone CI took 35 minutes 19
seconds. Two tries to win the quarter back, at tt on the machine's spare cores:

| system bench at tt | iterations | points | figures |
|---|---|---|---|
| trtol=2 | 131888 | 26803 | as at trtol=1 within 0.4 mV and 0.001 dB |
| both gates as sky130_fd_sc_hd__dlclkp_4 | 144566 | 35120 | as at trtol=1 |
| a 2 ns cap with trtol=1 (on f3078a8's sequencer) | 101306 | 26944 | echo gain 0.044 dB lower |

None was kept. The power-down bench moved to the 1 ns cap with trtol=1 as well, which read
3.245 uA at fast_hot against 3.275 uA at 0.2 ns in about two thirds of the time.

## Where the time goes, and the KLU solver

ngspice's own accounting (`rusage all`) of the deck's first 0.8 us at tt: 6383 equations, most of
them the sequencer's transistors and their internal nodes, and of 61 s of analysis 40.6 s loading
the devices, 10.2 s factoring the matrix and 4.9 s solving it. Without interpolation the deck's
time points, written out, show the clock setting them: about 2.5 points a nanosecond while the
sequencer listens (62 a clock period), 3 to 3.6 around the transmit and in BIAS and SETTLE. After
each corner of the clock's edges the step restarts at about 5 ps and doubles, the 1 ns ramps take
about seven points each, and the flat halves about ten at the 1 ns cap.

Each setting below is a hand run of the whole-circuit deck at tt that `signoff sim` wrote, with
the kit's ngspice init, four to eight runs sharing the machine:

| setting | iterations | points | rejected | outcome |
|---|---|---|---|---|
| the deck (ngspice's default solver, 1 ns cap, trtol=1) | 138171 | 34574 | 6150 | |
| `.save` of the written vectors only | 138171 | 34574 | 6150 | 1% less time, not kept |
| `minbreak=1.5n`, so that no source corner is a breakpoint | 184554 | 35746 | | a third more iterations |
| the clocks as smooth sources (tanh of a sine, 1 ns edges), no corners | 206492 | 36356 | | half as many again |
| clock source resistance 1 kohm or 300 ohm instead of 50 ohm | 140835, 135643 | 35410, 33511 | 6294, 5181 | no faster |
| clock edges of 0.5 ns or 2 ns instead of 1 ns | 144691, 153706 | 36795, 34868 | 5403, 6717 | more iterations |
| `abstol=1e-9` | 139010 | 34673 | 6177 | no change |
| `chgtol=1e-13` | 87320 | 20457 | 1465 | RETURN lasted 43.95 cycles: the counter lost state |
| `chgtol=1e-12` | 69519 | 16222 | 42 | counts right, but the reset step read 2.56 mV against 4.45 mV and the output 1.65 mV lower |
| `vntol=1e-5` | 132358 | 34502 | 6082 | figures within 0.01 mV |
| KLU | 138039 | 34472 | 6121 | figures within 0.05 mV; factoring 5.9 s and solving 1.7 s on the 0.8 us piece |

The charge tolerance is the truncation test of the small charges, the flip-flops' internal nodes
and the reset switch's channel, so loosening it trades the very figures this bench is for. KLU
changes no time point: it factors the same matrix faster. vntol, the voltage tolerance of Newton's
test, only matters for nodes within about 10 mV of ground, where reltol's share is smaller. Every
bench that runs the sequencer now sets `vntol=1e-5 klu` beside trtol=1 (the tool notes say KLU
doubled this bench's iterations; on this deck it did not, listed as klu_iterations). `.noise`
is not run with KLU anywhere.

Three runs each in turn of the deck cut at 1.5 us (PD release, BIAS, SETTLE and 0.75 us of
listening), as whole processes: 83.4 s with KLU and vntol against 122.4 s without (medians;
ratio 0.69, from 0.55 to 0.77 pair by pair).

With KLU and vntol, by `signoff sim signoff/areta.toml BENCH --samples 0 -j 3` in a worktree,
against the clean-clone CI run on 9b43285 (which ran eight at a time; these ran six to nine at a
time, so the seconds compare only roughly):

| bench and corner | iterations and analysis, CI on 9b43285 | with KLU and vntol | figures with KLU and vntol against the CI run |
|---|---|---|---|
| system tt | 138791, 836 s | 133309, 469 s | echo gain 31.870 dB (31.870), output DC 369.46 mV (369.53), reset step 4.37 mV (4.44), recovery 0.0344 us (0.0344), wake-up 0.225 us, junction 0.1237 V (0.1238), every state duration right |
| system slow_cold | 141006, 739 s | 134957, 461 s | 31.672 dB (31.672), 323.80 mV (323.85), 3.19 mV (3.23), 0.1081 us (0.1081), 0.275 us, 0.1075 V (0.1075), durations right |
| system fast_hot | 153150, 851 s | 148073, 534 s | 32.002 dB (32.003), 460.46 mV (460.45), 2.74 mV (2.73), 0.0100 us (0.0100), 0.85 us, 0.1421 V (0.1423), durations right |
| early_transmit tt, slow_cold, fast_hot | 63540 to 68963, 337 to 461 s | 61273 to 66936, 233 to 246 s | vcm -0.239, -0.214, -0.134 mV (-0.233, -0.212, -0.133), READY and durations right |
| powerdown_transmit | 17894 to 18710, 295 to 349 s | 16972 to 18324, 145 to 163 s | gate 0.016, 0.014, 0.020 V and junctions 0.216, 0.193, 0.246 V, as in the CI run to the printed digits |
| gain_change | 60052 to 63189, 366 to 410 s | 57945 to 61951, 195 to 235 s | step 0.53, 0.46, 3.35 mV (0.51, 0.46, 3.36), 20 dB error +0.206, +0.197, +0.218 dB (+0.206, +0.197, +0.218) |
| powerdown (both transients) | 44552 to 46434, 260 to 291 s | 42390 to 45360, 140 to 167 s | 1.735, 1.427, 3.292 uA (1.743, 1.429, 3.247) |

The clean-clone CI run on e94a4ff, with KLU and vntol on every bench that runs the sequencer, took
30 minutes 37 seconds (35 minutes 14 seconds on 9b43285) and ended SIGNOFF PASS on both
configurations. Its whole-circuit runs took 681 to 850 s each, no faster than on 9b43285 although
they had the iterations of the runs above. Eight of them at a time took 753 to 850 s there,
against 606 to 663 s for the tt run and seven mismatch samples eight at a time (`signoff sim
signoff/areta.toml system --corner tt`) about an hour before, so the same work ran about a
quarter slower during the CI run. Its last run to finish was the gain-change bench at fast_hot, which started
when the early-transmit run at fast_hot ended, after the power-down and flow runs on the cores
that the second wave of mismatch samples left free.

Two cuts at the ends of runs followed, each measured first on the CI run's own waveforms cut short:

| bench | end | fit of the echo | figures against the full run at tt, slow_cold, fast_hot |
|---|---|---|---|
| system | 10.25 us against 10.55 us | six periods against nine | echo gain within 0.0002 dB (also in samples 1 and 6), every other figure the same |
| gain_change | 3.8 us against 4 us | five periods against seven | 20 dB error within 0.0005 dB, every other figure the same |

The power-down bench's average was not shortened: at fast_hot its current still rises by 0.2% every
half microsecond (3.209 uA over 0.25 to 0.75 us, 3.268 over 0.5 to 1 us, 3.292 over 1 to 2 us), so
an earlier window would read lower than the settled value. Synthesis for area (ABC's `map -a`, or a
delay target of 50 ns) gave 1068 and 1056 transistors against 1056, so the sequencer netlist stays.

The clean-clone CI run on cdc9e05, with both cuts, took 33 minutes 13 seconds and ended SIGNOFF
PASS on both configurations. It ran the same work slower than the run on e94a4ff: the
early-transmit runs, whose deck did not change, took 366 to 421 s at 61325 to 67437 iterations
there against 296 to 354 s at 61405 to 66847 on e94a4ff, and the whole-circuit runs 717 to 874 s at
128368 to 145320 iterations against 681 to 850 s at 130961 to 147350. The whole CI is therefore
30 to 33 minutes on this machine as it now runs, still over its 30 minutes, and stays listed as
system_runtime together with the whole-circuit bench's 9 minutes 14 seconds alone at tt.
