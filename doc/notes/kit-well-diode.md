# Deep-n-well diode and convergence

Review finding L8 asked for the OTA's and the bias's well diodes with their area in um2, as the
kit's sky130_fd_pr__model__parasitic__diode_pw2dn takes it. With the pair's well at 1200 um2
and 160 um and the replica's at 150 um2 and 50 um, the loop, noise and bandwidth testbenches
failed their operating point at some corners ("Transient op failed, timestep too small", every
node NaN), and the startup testbench stopped on "timestep too small" during the supply ramp.
Which runs failed changed with the last digit of an area (1200 failed, 1210 passed), and removing
any other pair of well diodes made them pass again.

## Cause

The diode's junction capacitance is right in AC (0.33 pF for the pair's well at 1.55 V reverse),
but its currents are not conserved in a transient. With the anode ramped from a source and the
cathode on another, the current read at the anode was 0 or -244 uA (2^-12 A) while the cathode
carried the expected 0.19 uA. The error scales with the area, and with the area written in m2
(6e-10) the two currents agree. We think the cause is the model's ohmic resistance, which is written
for an area in m2 (rs = 900e-12) while the area is taken in um2, so the diode's internal
conductance comes out near 1e12 S and the matrix loses its last digits at that node. We did not
confirm this inside ngspice. We did not find a set of ngspice options that converged in every
run (itl1, itl4, gminsteps, srcsteps and rshunt were tried).

## Fix

The OTA's and the bias's wells are drawn as their junction capacitance, taken from the kit's
diode in AC at the wells' bias: 0.33 pF from tail to vdd in the OTA, 50 fF from vt to vdd in
beta_bias. Neither junction is ever forward biased. The OTA's well goes when the OTA is drawn,
because Magic extracts a deep n-well as capacitance only. The T/R switch and the buffer keep the
kit's diodes at their real areas, because the switch's junction figure must see its well diode
conduct. After the change, 25 runs of the four testbenches at every corner converged with the
default options and with gmin=1e-15.

## The T/R switch's and the buffer's wells

Keeping the kit's diodes in the T/R switch (p-well to deep n-well, 3200 um2, and deep n-well to
substrate, 4500 um2, both on vdd5) and the buffer (800 um2 and 1300 um2 on vdd) had the same cost
in the whole-circuit transients. With the drawn core in, the clean-clone CI on 920fc01 stopped in
mismatch sample 3 of the system bench at 0.274 us on "Timestep too small; trouble with node
vdd5#branch", after gmin and abstol had been changed for the same message (see the note on gmin in
the sequencer's transients). The same deck with the four diodes replaced by their junction
capacitance ran the first 0.6 us in 3365 points at 3.3 Newton iterations a point, where the
earlier decks took 7.5 iterations a point over the first 0.4 us.

The four wells are now capacitors at the kit diode's AC value at their bias at tt (1 MHz):
0.62 pF from s to vdd5 and 0.25 pF from vss to vdd5 in the switch, 0.23 pF from out to vdd and
0.14 pF from vss to vdd in the buffer (0.75, 0.30, 0.28 and 0.17 pF at ss, 0.49, 0.21, 0.18 and
0.11 pF at ff). None of these junctions is forward biased in any bench: the system bench prints
the p-well to deep n-well voltage of the switch (pwell_dnw_forward_v, -4.6 V at tt) and the deep
n-well to substrate voltage (-5 V) from the node voltages, and junction_forward_v would show a
forward bias there, but a capacitor cannot show the current it would then carry.
