# gmin in the sequencer's transients

The first whole `signoff run signoff/areta.toml` with the drawn core and gmin=1e-15 in the `[spice]` table ended SIGNOFF FAIL. At slow_cold, all three benches that run the sequencer on transistors stopped with "Timestep too small": the system bench at 0.323 us (in BIAS), the early-transmit bench at 0.324 us, and the power-down bench in its run with the clock stopped at 0.300 us, with PD high throughout. The system bench had taken 34 Newton iterations a point up to there, against 4.4 at tt. No other corner failed.

Cause, as first read: gmin=1e-15 was set for the small-signal benches, where ngspice's default 1e-12 S across every junction sets the DC level of inn (see the note on the OTA output and gmin). At ss, 1.62 V and 0 C the kit's junctions leak femtoamperes, so with gmin at 1e-15 some nodes of the whole circuit are held by almost nothing, and Newton fails after the clock edges. Which node it is was not found: ngspice names only the supply branch it stopped on.

A second failure showed that gmin was not the whole story: the system deck at tt with gmin back at 1e-12 and the 0.2 ns cap stopped at 0.275006 us, 6 ps after a clock edge's breakpoint, on "trouble with node vdd5#branch". The current of the 5 V supply is picoamperes while the 5 V side is static, and ngspice's current tolerance is abstol (1 pA) plus reltol of that; the run had taken 21 iterations a point up to there. The power-down failure also came 0.1 ns after a multiple of the stopped clock source's 25 ns period.

Fix: the system, early-transmit and power-down benches set `option gmin=1e-12 abstol=1e-10` in their control section, and the small-signal benches keep the sign-off's 1e-15. The same tt deck with abstol at 1e-10 (or 1e-11) ran past the edge to 0.4 us at 7.5 iterations a point; the slow_cold early-transmit and power-down benches passed with gmin at 1e-12 (`signoff sim`, slow_cold). In these transients inn is set by the reset switch until UNCLAMP, and a few pA of leakage into it then moves the output through C_F (0.5 pF at 32 dB) by about 10 uV a microsecond, under 0.1 mV over the whole run. With the default gmin, the same slow_cold system deck ran to 0.6 us at 4.6 iterations a point; the control-section option gave the same waveform as setting gmin on the deck's `.option` line.

## What it was

gmin and abstol were not the cause. The clean-clone CI on 920fc01, with both changes in, stopped
mismatch sample 3 of the system bench at 0.274 us with the same message on vdd5#branch. The four
kit diodes on the well junctions of the T/R switch (on vdd5) and the buffer are what stopped it:
with them replaced by their junction capacitance the same deck ran past that point at 3.3
iterations a point (see the note on the well diode). The deck options are kept, since the figures
quoted above were made with them, and no run has been made without them since.
