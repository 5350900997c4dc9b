# FVF buffer stability with a real source

With `in` driven from an ideal source the loop showed 52 degrees with 3.2 pF at `x`.
Driven through the 1.2 kohm source of the testbench, the margin fell to 12 degrees.
M1's gate-source capacitance (about 1 pF at 400 um) and the 1.25 kohm seen from its
gate form a pole near 85 MHz inside the loop. Above it the gate follows `out`, so M1 stops acting
as a common-gate stage from `out` to `x`.

We enlarged the MIM capacitor at `x` until the loop crosses well below that pole.
With M1 at 600 um and 7.2 pF at `x` the margin is 58.6 to 63.4 degrees over the
corners, and the crossing is 61 to 111 MHz. The gain at 5 MHz is unchanged.

M1 went from 400 to 600 um, with its current cut from 0.43 to 0.34 mA, because at
ss and 0 C the output reached only 0.18 V for a 0.75 V input. At 600 um it is 0.21 V.

The testbench's 1.2 kohm stand-in has since been replaced by the extracted preamplifier core in
its own listening loop. Near the buffer's crossing the OTA's output is capacitive rather than
resistive, and the margin is 62.1 to 65.0 degrees over the corners at 0 C and 85 C, the 32 dB
code being the worse one.
