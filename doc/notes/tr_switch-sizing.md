# T/R switch sizing

We first drew Ma, Mb and Mc at 600 um. With the kit's contact resistance (nrd and nrs
from the symbol) each device measured 3.3 ohm at 4.5 V drive at tt, against 3 ohm.
We widened all three to 680 um, which gives 2.9 ohm at tt and 4.5 V, 2.8 ohm at
ss and 0 C, and 3.4 ohm at tt and 85 C. The last is above 3 ohm, and the ring-down
junction figure still stays near 0.2 V at every corner.

R_TX first came out at 449 ohm, because the res_high_po end resistance does not
scale with length. We re-fitted the legs from two lengths (about 57 ohm per um for a
5.73 um leg) and set them to 34 um for 500 ohm.

Note that the kit's parasitic well diodes take `area` in um2 and `perim` in um, not
in m2 and m. An area of 1e-9 gives a few tenths of an attofarad.

The gate drive later came down to a diode drop under `vdd5` to protect the gate oxide, and the
three devices went to 750 um to keep these resistances (see the note on the switch's gate
oxide).
