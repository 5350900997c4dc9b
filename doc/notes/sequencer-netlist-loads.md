# Junction areas and wire loads of the gate-level sequencer

The sequencer reaches the whole-circuit benches as a transistor netlist of the PDK's
sky130_fd_sc_hd cells. Those cells come with no junction areas (no ad, as, pd or ps) and the
gate-level netlist has no wiring. In ngspice a MOS with zero junction area has neither junction
capacitance nor a junction diode, so a diffusion node that only pass devices reach holds little
more than overlap capacitance and nothing clamps it to the rails. The flip-flops' internal nodes
were seen outside the rails in every mismatch sample of the whole-circuit bench, and Newton
failed after clock edges in the slowest sample.

## What the build adds

`scripts/verilog_to_spice.py` now writes, into `build/sequencer/sequencer.spice`:

- a copy of each kit cell that the netlist uses, renamed `sequencer__CELL` (for example
  `sequencer__dfrtp_1`), with junction areas on every MOS;
- an estimated wire load, a capacitor to vss, on every net of the gate-level netlist.

The copies must be renamed because the configuration includes the kit's own cell library first,
and ngspice ignores a second `.subckt` of the same name. Nothing of the kit is committed, since the
copies are made from the installed library at every build.

| item | rule | basis |
|---|---|---|
| drain and source of each MOS | area W x 0.29 um, perimeter 2 (W + 0.29) um | one finger with a contacted diffusion, the rule of the kit's xschem symbols and of every schematic in `cells/` |
| wiring of each net | length from the fanout, times 1.42e-5 pF per um | the default wire-load model of the liberty used for synthesis ("Small"), 23.3 um at fanout 1 and 8.36 um more per load past fanout 6 |

The fanout counts the input pins on the net and one more for an output port. The wire loads are
estimated wiring capacitance of a netlist that has not been placed, the same kind of estimate that a
schematic carries, and they come to 0.33 fF for one load and 2.0 fF on the gated clock (13 loads).
They are small beside the pin capacitance. The junctions add about 0.3 fF to 1 fF on each
diffusion, and above all the junction diodes that keep every internal node within the rails.

A later layout of the sequencer replaces both estimates with extracted values.
