# Reset step at the release

The reset switch leaves part of its channel charge on inn when it opens, and the output steps by
that charge over C_F (250 fF at 32 dB). The half-size dummies take back most of it, but how much
depends on how rst and rstb cross, because rstb comes from a kit inverter that drives the pmos
switch and the nmos dummy. We measured the step at the OTA output in a short deck of the receive
path (reset released 25 ns after the clamp, at tt):

| switch (nmos, pmos) | rstb driver | step (mV) |
|---|---|---|
| 16, 32 (first cut) | inv_2 | 8.0 |
| 32, 64 | inv_2 | 8.2 |
| 48, 96 | inv_2 | 27.2 |
| 64, 128 | inv_2 | 33.7 |
| 64, 128 | inv_1 | -14.0 |
| 32, 128 | inv_2 | -10.4 |
| 32, 128 | inv_4 (kept) | 0.7 |

The 64/128 switch that first restored the reset loop's margin put 19 mV on the ADC input in the
whole-circuit testbench. The margin at 1.62 V is set by the pmos side, so we kept the nmos at
twice the first cut, the pmos at four times, and drove rstb from an inv_4. The step is the same
at every release, so it cancels in the recovery figure and only moves the DC level at the ADC.
The whole-circuit testbench prints it as `reset_step_mv` at the first release.
