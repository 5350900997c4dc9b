# Wake-up figure at the edge of its band

With junction areas and wire loads in the sequencer netlist, the whole-circuit bench at tt gave a
wake-up of 0.65 us where the plain netlist gave 0.25 us, with the same 0.2 ns step. Every other
figure stayed within a fraction of its tolerance.

The wake-up is the time from PD release to the first ADC sample after which every sample stays
within 5 mV of the value settled 5 us later. While the reset is held, the output sits close to
that band. With the plain netlist it was 1.4 mV to 1.9 mV above the settled value from 0.3 us on,
so the figure ended inside BIAS. With the new netlist the settled value is 2.9 mV lower (0.3581 V
against 0.3610 V), the output in reset is 3.3 mV to 6.3 mV above it, and the figure ends just
before the reset releases at 0.69 us after PD release.

The difference comes from the reset release, where the output steps by about 3 mV less than
before. The reset switch's charge injection is sensitive to the edges around it, and the
sequencer's edges are slower with the loads (fast falls in about 0.8 ns against 0.4 ns, read on the
0.5 ns output grid).

Both figures meet the 2 us row and the 1 us stretch. The figure can jump by the length of BIAS
and SETTLE for a millivolt of offset, so a change of this size after a netlist change is expected
and is not a fault of the step.
