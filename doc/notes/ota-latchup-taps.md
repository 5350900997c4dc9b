# Folding sources too far from their n-taps

The first draw of MP1 and MP2 had each device as one block of 5 rows by 40 fingers inside one
guard ring (52.7 by 31.4 um). Magic's full rules reported 34 points of LU.3 (p-diffusion must lie
less than 15 um from an n-tap) along the middle row, which was 15.7 um from the ring in both
directions. The KLayout deck does not hold that rule.

Each folding source is now two devices, 3 rows and 2 rows of 40 fingers with a guard ring each,
and their n-wells touch the cascode's. The middle of the taller part is 9.5 um from its ring. LVS
merges the two parts into the schematic's W = 1000 device, and the column grew by 2.5 um.

The folding sources now have 36 fingers a row (W = 900 in all), drawn in the same two parts.
