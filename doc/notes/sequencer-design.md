# Sequencer design

The sequencer is a Moore machine whose state register holds the switch, clamp, reset and bias
controls themselves, so they come from flip-flops and cannot glitch on a decode. A sixth state bit
marks the states after a transmit, because RETURN and RELEASE drive the same outputs as BIAS and
SETTLE. TRANSMIT is the only code with `sw_on` low.

| state | code {after_transmit, bias_en, sw_on, rtz, clamp, rst} | dwell |
|---|---|---|
| OFF | 0_0_1_1_1_1 | until the synchronised wake |
| BIAS | 0_1_1_1_1_1 | `BIAS_CYCLES` (24, at least `RETURN_CYCLES`) |
| SETTLE | 0_1_1_0_1_1 | `SETTLE_CYCLES` (12) |
| UNCLAMP | 0_1_1_0_0_1 | `UNCLAMP_CYCLES` (1) |
| LISTEN | 0_1_1_0_0_0 | until a request |
| TRANSMIT | 1_1_0_1_1_1 | until the synchronised TX_EN falls |
| RETURN | 1_1_1_1_1_1 | `RETURN_CYCLES` (24) |
| RELEASE | 1_1_1_0_1_1 | `RELEASE_CYCLES` (8), then UNCLAMP |

## What the first version got wrong

The first version gated the clock with an AND gate driven by PD masked with TX_EN, and took TX_EN
straight into the next-state logic. The review of the first landing showed five faults in it, and
one more reading of the plan's fix three more:

- TX_EN raised in power-down opened the pair only after the sequencer had woken, 2.6 to 3.5 cycles
  later, and never with the clock stopped (L3).
- TX_EN at a clock edge changes five of the six state bits, so a setup miss could load a mixed code
  (L4).
- The AND gate failed the gating hold check by 10 ns and passed runt edges when the clock started
  (L5).
- With PD low during the supply ramp the gate netlist stayed unknown (L6).
- The state register reached OFF only through clock edges, so with PD high and the clock stopped the
  macro could draw milliamperes after power-up (L11).
- A gain code written in UNCLAMP was loaded on the edge that opened the reset (L12), and the bank
  took the code straight from the pins, so a change while listening stepped the output by 0.37 V
  (L2).
- A TX_EN pulse between two edges opened and closed the pair with no RETURN or RELEASE (L13).

The design review of the drawn core found one more (D2): PD just after a burst replaced RETURN
with the wake-up's 12 cycles of BIAS. The note on PD after a burst gives the cases and the fix.

## The version now

- TX_EN sets a request flip-flop (sky130_fd_sc_hd__dfbbp) on its asynchronous set. The request is
  ORed into `rtz`, `clamp` and `rst` and ANDed out of `sw_on`, so the switch takes its transmit
  setting a few nanoseconds after TX_EN with or without a clock. Its inverted output drives the
  `sw_on` gate, which keeps the cell's second output in use.
- Two flip-flops on the free-running clock synchronise the request into the state machine, which
  moves every state to TRANSMIT. TRANSMIT clears the request and both stages on each edge, and ends
  when TX_EN, synchronised by two more flip-flops, is low. The pair closes 50 to 80 ns after
  TX_EN falls.
- While asleep the request clears as TX_EN falls (its reset is `~wake & ~tx_en`), because no
  state machine is awake to take it.
- PD resets the wake synchroniser at once, and `wake` resets every other flip-flop, so the whole
  register is in OFF as soon as PD rises, clock or no clock. Release follows two edges of the
  free-running clock.
- The other flip-flops are clocked through two sky130_fd_sc_hd__dlclkp cells in series. The first,
  enabled by `wake`, clocks the request and TX_EN synchronisers and stops in power-down. The
  second, enabled by `wake & (state != LISTEN | go)`, clocks the state, counter, request and gain
  flip-flops and also stops while listening. Both enables are flip-flop outputs.
- With one gate and the four synchroniser stages on the free-running clock, the power-down current
  with the clock running came out at 2.9 to 6.7 uA over the corners, 6.7 uA at fast_hot against the
  5 uA row, in the clean-clone CI run on f3078a8: six flip-flops and a latch toggling at 40 MHz,
  about 1 uA each at fast_hot, as the design review's R7 had estimated. With the synchronisers
  behind the first gate, only the wake synchroniser and that gate's latch see the clock in
  power-down, and the powerdown bench reads 3.27 uA at fast_hot.
- The gain code is a two-bit register loaded on the edges of BIAS, TRANSMIT and RETURN, when fast
  is high. The last load is the edge that ends RETURN, nine cycles before the reset opens. The code
  is not synchronised, because only the capacitor bank reads it, with the reset held for nine more
  cycles. A code that changes within the setup window of that last edge can still be taken bit by
  bit for one transmit, so the datasheet asks for a stable code from the burst's end to the end of
  RETURN.
- BIAS lasts as long as RETURN, because after PD nothing tells a wake-up whether the pair has just
  closed on a burst. Every wake-up keeps rtz on for 24 cycles after `wake` rises.

Yosys maps it to 88 cells (19 flip-flops, the request flip-flop and two gating cells).

## Bench

The bench compares the outputs with a reference model of the plan's sequencer, which keeps every
state that a change near a clock edge allows. Because the model follows the RTL's own structure, the
bench also checks seven rules on the outputs alone, on the RTL and on the gate netlist. Each failure
counts in `failures`, and each rule prints its own checks and failures. A rule checked fewer than
50 times is a failure too.

| property | judged at |
|---|---|
| sw_on low within 1 ns of TX_EN rising | every rise of TX_EN |
| the pair closes only with rtz, clamp and rst high | every rise of sw_on, and 0.5 ns later |
| rtz opens at least `RETURN_CYCLES` after the pair closes | the first fall of rtz after each closing |
| the clamp opens at least `RELEASE_CYCLES` after rtz | every fall of clamp |
| rst opens at least one cycle after the clamp | every fall of rst |
| g changes only with rst high, from 0.5 ns before to 0.5 ns after | every change of g while PD is low |
| each clock gate's enable rises at most 2 ns after a rising clock edge | every rise of either enable |

Times between two outputs allow 0.5 ns for their different gate delays. The outputs are read
through a 1 ps inertial delay. In the gate netlist's unit-delay simulation, PD with a request
pending clears the request and sets the state's rtz and clamp bits in the same time step, and rtz
and clamp go 1-0-1 with zero width. Whether the transistor netlist shows a glitch there was not
simulated. The directed cases for D2 (a PD pulse in RETURN, a 5 ns PD pulse 10 ns after TX_EN
falls, a burst in power-down with PD released shortly before TX_EN falls) print rtz's time after
the closing.

signoff's fault check plants both of the sequencer's deliberate test bugs in a copy of the project
in every CI run. Only
the last property catches the clock gate enabled from the raw request, because in a functional
simulation that gate passes whole edges either way.

## Results

| check | result |
|---|---|
| `sequencer` bench, RTL and gate netlist in Icarus | no failure of the model or of the seven properties, no unknown output after PD |
| `flow` bench | setup slack 0.48 ns (slow) and 3.51 ns (fast), hold 0.77 ns and 0.17 ns, no route violation |
| `powerdown_transmit` at tt | pair open 3.1 ns after TX_EN, clock running or stopped |
| `system` at tt, 0.2 ns step | state durations as the RTL, 2.81 Newton iterations a point against 3.3 before |
