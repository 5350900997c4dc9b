# PD just after a burst cut the return-to-zero short

## Failure

PD forces the OFF code on every flip-flop. OFF closes the pair and keeps rtz on, and the
wake-up that follows PD's release ran OFF, then BIAS for 12 cycles, then SETTLE, where rtz opens.
A PD pulse of any width in RETURN, or just after TX_EN falls, therefore replaced RETURN's 24
cycles of return-to-zero with the wake-up's 2 synchroniser edges, one OFF edge and 12 BIAS cycles.
The same happened to a burst fired in power-down when PD was released shortly before TX_EN fell,
because the request clears as TX_EN falls while the sequencer is asleep.

The sequencer bench now checks that rtz opens at least RETURN's count after every closing of the
pair, on the RTL and on the gate netlist, whatever the model says. On the RTL of 7e2e4c6 it gave:

| case | rtz on after the pair closed |
|---|---|
| 5 ns PD pulse in the first cycle of RETURN | 15.00 cycles |
| 5 ns PD pulse 10 ns after TX_EN falls, four clock phases | 14.23 to 14.99 cycles |
| burst in power-down, PD released 0.5 to 1.5 cycles before TX_EN falls | 13.20 to 14.38 cycles |

That run (`sh benches/sequencer.sh` on a66725c) counted 136 failures of this property on the RTL
and 132 on the gate netlist, most of them in the seeded random runs, and no failure of the
reference model, which shares the RTL's structure.

## Fix

PD holds every flip-flop in reset, so nothing inside the sequencer can know after a wake-up
whether a burst ended just before the power-down, or how long the power-down lasted. A wake-up
must therefore assume that the pair closed as PD was released. BIAS, whose outputs equal RETURN's,
now lasts `BIAS_CYCLES` = 24, and the RTL stops elaboration when `BIAS_CYCLES` is shorter than
`RETURN_CYCLES`. The pair can close at the latest just before `wake` rises, and rtz then stays on
for the OFF edge and all of BIAS, at least 25 cycles. A BIAS of 23 cycles would leave 24 cycles
less a clock-to-output delay in that case.

The cheaper-looking fixes break an earlier rule:

- A flag that survives PD and marks a recent burst is undefined after a supply ramp with PD high
  and the clock stopped, against L11, which makes PD force the OFF code on every flip-flop.
- Holding off PD until RETURN has ended leaves a flip-flop that PD does not reset, with the same
  problem, and lets a power-down start late.
- Counting the time spent in power-down, so that only a short power-down gets the long BIAS, needs
  flip-flops clocked while PD is high, which adds to the power-down current that the clock gate
  keeps under its row.

## Cost

The reset now opens 12 cycles (300 ns) later after PD release. PD released 6 ns after a rising
edge opens the reset after 994 ns (39.76 cycles) against 694 ns (27.76 cycles) before, in the
bench's wake-up case on the RTL and on the gate netlist. Over the phase of PD the reset opens 39
to 40 cycles (0.975 to 1.0 us) after PD release, against 27 to 28. fast stays high for 24 cycles
in every wake-up. The state durations on transistors are BIAS 24, SETTLE with UNCLAMP 13,
RETURN 24 and RELEASE with UNCLAMP 9 cycles. Yosys maps the sequencer to 88 cells, one more than
before.

Two benches placed their stimulus after the wake-up and were moved 300 ns later with it. The
gain-change bench changes the code 0.4 us after the reset opens, as before, and the whole-circuit
variant with TX_EN in SETTLE raises it at 862.5 ns.

## Checks

| run | result |
|---|---|
| `sh benches/sequencer.sh` on 7ce4e41 | no failure on the RTL or the gate netlist; rtz on 27.00, 26.23 to 26.99 and 25.20 to 26.38 cycles in the three cases above; shortest time after any closing 24.00 cycles |
| `system_variant` at slow_cold, 5 ns PD pulse 10 ns after TX_EN falls, on cbde6b3 | rtz on 27.06 cycles after the pair closes, BIAS 24 and SETTLE with UNCLAMP 13 cycles, 0.069 mV on RX at the reset's release, output 0.13 mV below its pre-transmit level 1.5 us after the closing |
| the same run on a copy of cbde6b3 with the RTL of 7e2e4c6 | rtz on 15.06 cycles, BIAS 12.01 and SETTLE with UNCLAMP 12.99 cycles, 0.109 mV on RX at the reset's release, output 1.12 mV above its pre-transmit level 1.5 us after the closing |
| `gain_change` at tt and fast_hot on 66b0760 | output move 0.53 and 3.34 mV, 20 dB error +0.21 and +0.22 dB, against 0.51 mV and +0.21 dB at tt and 3.36 mV at fast_hot in the clean-clone CI run on cdc9e05, before the fix |

The output figure is the ADC's conversion nearest to 1.5 us after the closing against the mean of
the 300 ns before TX_EN rises. Both variant runs read recovery_us 0.287 us, because the output is back
within 20 mV while the reset still holds it (D4).
