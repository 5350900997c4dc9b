# Reset step at the release

The reset switch leaves part of its channel charge on inn when it opens, and the output steps by
that charge over C_F. The half-size dummies take back most of it, but how much depends on how rst
and rstb cross, on the corner and on the temperature. At 85 C the feedback pseudo-resistor is a few
Mohm, so the step then decays back towards inn with a time constant near 0.4 us, and the decay
counts against the wake-up and recovery rows.

## What failed

With 250 fF units and the pmos switch four times its first size (needed then for the reset loop's
margin at 1.62 V), the whole-circuit testbench showed a step of -78 mV at fast_hot and 85 C on the
ADC input. The wake-up took 1.83 us and the recovery 1.34 us there, against 2 and 1.5 us. A short
deck of the receive path (reset released 25 ns after the clamp, step read 200 to 500 ns later at
the OTA output) gave these steps in mV:

| switch and drive | tt | slow_cold 0 C | slow_cold 85 C | fast_hot 0 C | fast_hot 85 C |
|---|---|---|---|---|---|
| 32/128, rstb from inv_4 | 1.2 | 4.0 | -29.6 | 31.1 | -35.6 |
| the same, rst through buf_4 | -23.0 | -27.7 | -38.3 | 9.1 | -23.1 |
| pmos dummy on a second inverter | 23.3 | -1.3 | -19.6 | 30.9 | -8.1 |
| a small second switch opened 50 ns later | -7.4 | -6.2 | -2.8 | 16.4 | 3.3 |
| slow gates through 50 and 200 kohm | 133.7 | -27.7 | 80.0 | 213.4 | 186.4 |
| nmos only, in its own p-well, W=32 | 17.0 | 6.5 | 18.0 | 39.8 | 15.9 |

No driver arrangement held the step within 10 mV at every corner.

## What we kept

The capacitor units are now 0.5 pF (15.8 um). C_F doubles, so the same charge moves the output
half as much, and the input node's 21 pF halves the reset loop's crossover, which lets the switch go
back to its first size (nmos 16/0.15, pmos 32/0.35, half-size dummies, rstb from an inv_4). The
step is then -2.9, -6.1, -4.0, 7.8 and -1.5 mV in the order of the table. The whole-circuit
testbench prints it as `reset_step_mv` at the first release.
