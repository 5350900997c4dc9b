# Sequencer through the OpenROAD flow

The sequencer (`rtl/sequencer.sv`) is taken from RTL to a routed layout by the stock
OpenROAD-flow-scripts make flow on the sky130hd platform. Yosys reads the RTL through its slang
front end with FSM re-encoding off, and every OpenROAD step repairs at the slow and fast Liberty.
The routed design is then timed by OpenSTA with one Liberty loaded at a time, the flow's final
SPEF and `constraint.sdc`.

    flow/run.sh

The script works in `build/flow/orfs`, or in `$SIGNOFF_DIR/orfs` under signoff, and empties that
folder first. It prints the figures of the `flow` bench in `signoff/areta.toml` and exits non-zero
when the flow, OpenSTA or a report fails. The flow runs on one thread and took 100 to 130 s
here, and the whole script about two minutes.

## Corners and constraints

| corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

The SDC sets the 40 MHz clock with 0.1 ns of uncertainty and a 5% early and late derate on cell
and net delays. The inputs and outputs have no clock relation outside the macro:

| ports | constraint | reason |
|---|---|---|
| pd, tx_en, g_in | 5 ns max delay, no hold check | asynchronous, and they reach only synchronisers, asynchronous set and reset pins, or a register reloaded on every edge while fast is high |
| every output | 5 ns max delay from the clk pin, 50 fF load | the analog blocks count their phases in whole cycles |

The checks of the kit's two clock gates (`dlclkp`) on their enables are timed like a flip-flop's
setup and hold. The scripts stop if either check is missing, if an endpoint is unconstrained or if OpenSTA
warns about a name in the SDC.

## Results

| figure | slow | fast |
|---|---|---|
| worst setup slack | 0.493 ns | 3.484 ns |
| worst hold slack | 0.556 ns | 0.098 ns |
| clock gate enables, setup | 20.20 ns | 23.30 ns |
| clock gate enables, hold | 1.91 ns | 0.58 ns |

Detailed routing ends with no violation. The worst setup slack comes from the output bound
(`fast` from the state register, behind both clock gates, at the slow corner), and the worst hold
slack from the second TX_EN synchroniser stage at the fast corner. Register-to-register paths have
about 20 ns of slack.

Note that OpenSTA does not time through asynchronous set and reset arcs, so TX_EN to `sw_on`
through the request flip-flop is not one path here. It is bounded in two parts: TX_EN to the
flip-flop's SET_B (5 ns) and the flip-flop to the outputs (within the 5 ns output bound).
