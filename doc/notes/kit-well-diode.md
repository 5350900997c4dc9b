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
