# vcm hold capacitor

vcm is held by C1 behind the pseudo-resistor while fast is low. C1 is now 2.5 pF (10 units), up from 2 pF. The value is a compromise between noise and the 20 dB phase margin, and it should grow once the OTA has more phase margin.

## Why the hold capacitor sets the noise

The input pair's gate capacitance couples the tail node onto vcm. Any noise on the tail, from nbias or from the OTA's own tail device, therefore lands on the non-inverting input, where it counts one to one. A current injected at the nbias diode reached vcm and the input almost equally in an AC run, which showed that this path, not the mirrored current, carried the bias noise. With the line filters in place, the noise at tt and 0 C fell as C1 grew:

| C1 | noise (uVrms, tt, 0 C) | phase margin (deg, tt, 0 C) | vcm_settle_mv, tt / slow_cold |
|---|---|---|---|
| 2 pF | 12.38 | 57.19 | |
| 2.5 pF | 11.98 | 56.31 | -0.71 / -0.27 |
| 3 pF | 11.73 | 55.70 | -0.62 / 0.05 |
| 5 pF | 11.29 | 54.38 | -0.34 / -1.33 |
| 10 pF | 11.03 | | -7.72 / -39.3 |

The 2.5 pF row was the first landing's design. The other rows have earlier filter sizes (pbias 1 Mohm, and 1 Mohm on every line for 10 pF). At 2.5 pF the first filter sizes gave the same noise within 0.01 uVrms.

## What limits it

- Phase margin. The same coupling lets vcm follow the tail when the loop moves the inverting input, which lowers the loop gain near crossover. A stiffer vcm raises the 20 dB crossover from 105 to 112 MHz at 5 pF, and the margin fell below 55 degrees (54.38 at tt, 54.73 at slow_cold with 3 pF). With 2.5 pF the margin is 56.31 at tt, 55.28 at slow_cold and 55.09 at fast_hot, all at 0 C.
- Settling. While fast is high, C1 charges from vsrc, whose impedance we estimate at 4 kohm (the replica diode and R4). With 10 pF, vcm was 7.7 mV off at tt and 39 mV off at slow_cold when fast fell. Up to 5 pF it stays within 1.5 mV.

Note that at 85 C the pseudo-resistors fall to tens of Mohm, so the core's noise reaches vcm through them as well (about 2 uVrms each from MA and MB, and 2.6 from M1, at tt). A larger C1 is the remedy there too.
