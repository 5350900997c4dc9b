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

The check of the kit's clock gate (`dlclkp`) on its enable is timed like a flip-flop's setup and
hold. The scripts stop if that check is missing, if an endpoint is unconstrained or if OpenSTA
warns about a name in the SDC.

## Results

| figure | slow | fast |
|---|---|---|
| worst setup slack | 1.242 ns | 3.748 ns |
| worst hold slack | 0.555 ns | 0.098 ns |
| clock gate enable, setup | 20.26 ns | 23.54 ns |
| clock gate enable, hold | 1.88 ns | 0.56 ns |

Detailed routing ends with no violation. The die is 65.3 um square with 114 cells, taps and fill
aside. The worst setup slack comes from the output bound (`fast`, 3.76 ns from the clk pin at the
slow corner), and the worst hold slack from the second TX_EN synchroniser stage at the fast corner.
Register-to-register paths have about 20 ns of slack.

Note that OpenSTA does not time through asynchronous set and reset arcs, so TX_EN to `sw_on`
through the request flip-flop is not one path here. It is bounded in two parts: TX_EN to the
flip-flop's SET_B (5 ns) and the flip-flop to the outputs (within the 5 ns output bound).
