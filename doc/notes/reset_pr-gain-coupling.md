# Reset switch coupling lowers the 32 dB gain

With the drawn core put back into `signoff/areta.toml`, the bandwidth bench at tt gives a midband
gain of 31.49 dB at the 32 dB code (0 C), against 31.94 dB with every cell a schematic. The loop,
noise and start-up figures move little.

The drawn reset switch accounts for it. With the OTA and the capacitor bank extracted but the
reset switch left a schematic, the same bench gives 31.93 dB. The cause is the wiring capacitance
from inn to out inside the switch, which sits in parallel with C_F. The switch is now four times
its old width (SN 16 and SP 32 fingers of 4 um), and its inn to out coupling grew with it from 3.8
to 14.5 fF, about 6% of C_u.

Source and drain metal already cover opposite halves of the stripes. Covering 30% of each stripe
brings the coupling only to 12.9 fF (full metal gives 28.2 fF), because what is left sits in the
local interconnect and the contacts of neighbouring stripes.

The 20 and 26 dB codes see a quarter and a half of the effect. The gain bench was not run on the
extracted core, so the gain rows stand unconfirmed. A fix belongs to the circuit (a C_S count or a
switch size that allows for this coupling) and is listed in `signoff/pending`.

## Since the switch went back to its first size

The reset switch is again SN 4 and SP 8 fingers of 4 um, with C_u at 0.5 pF. Its inn to out
coupling is 3.8 fF (0.8% of C_u), and the bandwidth bench gives 31.95 dB of midband gain at the
32 dB code on the extracted core (tt, 0 C). The gain bench has still not been run on the extracted
core.
