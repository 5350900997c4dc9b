# Capacitor bank layout

The bank is drawn by `layout/cap_bank.tcl` from the kit's generators: one cap_mim_m3_1 unit of 15.8 by 15.8 um (0.5 pF), placed 49 times in a 7 by 7 array at a pitch of 26 by 17.8 um inside a ring of 32 dummy units, and the ten gain-code devices in a row below the array, each inside its own guard ring. The four C_F units sit next to the centre: CF0 (out) and CF1 (f1) left and right, the two CF2 units (f2) above and below. C_S has 42 units, an even count, so the centre unit is a spare and the C_S units come in 21 pairs about it. The 20 dB and 26 dB codes are then exactly common-centroid with C_S, and CF0 alone is one pitch off centre. A different C_S count only needs `cs_units` changed, and any unit left over inside the array (here the centre and two opposite corners) is shorted and tied to rx.

With 41 units the bank was a 5 by 9 array. At 42 units that shape leaves no room, and five columns would need 11 rows with eight spares, so the array went to seven columns. It is squarer and holds only three spares.

| layer | use |
|---|---|
| metal3 | bottom plates (the generator's) |
| metal4 | top plates, bottom-plate contacts, dummy ring, buses at the switch row and the inn bus |
| metal5 | one rx line and one inn line over every column, the out, f1 and f2 lines in the channels, rx bus |
| metal1 to metal3 | finger straps and risers in the switch row |

Every dummy has its plates joined. The ring rows join across the channels and the ring columns strip to strip, so the ring is one metal4 net, taken to the vss bus at both lower corners.

## Results

From `signoff run signoff/preamp_core.toml`:

| check | figure |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 14 devices and 7 ports match (105 extracted devices) |
| size | 227.0 by 195.7 um, 44425 um2 (cap_bank.area_um2) |
| wiring | 2025 fF (cap_bank.wiring_fF) |

The largest wiring capacitances are inn to rx (1163 fF), inn to vss (378 fF, the C_S bottom plates) and rx to vss (157 fF). Most of it is the overlap that the extraction counts on every unit (below), about 28 fF a unit inside the array: inn to rx is 27.7 fF for each of the 42 C_S units, inn to f1 29.6 fF for one unit, inn to f2 56.1 fF for two and inn to out 29.7 fF for one. The plate lines add little to inn to out, so the gain ratio holds.

## Plate lines next to inn

The first draw (11 um units) had a 18 um column pitch, with the out, f1 and f2 lines 1.65 um from the inn line of their column. Their coupling to inn came to about 5 fF each, which adds straight to C_F in the codes that use the unit. We widened the pitch to 21 um and put each plate line next to the rx line of the next column instead, which left about 2 fF of routing. The 15.8 um units keep about the same 8.3 um channel between columns at a 26 um pitch, and the plate line now lies 4.8 um from the inn line.

## Traps

- Magic can't stack via4 on the MiM contact (mimcc and via4 share the metal4 plane), and a via4 painted there removes the contact under it. Each top plate therefore reaches metal5 through a metal4 pad in the gap above its unit.
- The MOS generator's guard ring with contacts on all four sides gives mcon width and spacing errors at its corners. The switches use contacts on the left and right sides only (`viagl 100 viagr 100`), and the body is taken from the left side.
- Magic's extraction counts the metal4 to metal3 overlap over a MiM unit as wiring, on top of the device's own value. A lone 15.8 um unit extracts with 22.7 fF between its plates (4.5% of C_u), and a unit inside the array with about 28 fF. Every unit gets about the same, so the gain ratio moves by a few hundredths of a dB, but the extracted C_S and C_F read high. It is listed in `signoff/pending`.
- Anything drawn at a fixed distance from a unit's centre moves onto the unit when the unit grows. The buses above the array once sat at fixed heights over the top ring row and shorted inn to vss at 15.8 um (see the note on the grown dummy ring).
