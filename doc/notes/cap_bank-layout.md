# Capacitor bank layout

The bank is drawn by `layout/cap_bank.tcl` from the kit's generators: one cap_mim_m3_1 unit of 15.8 by 15.8 um (0.5 pF), placed 49 times in a 7 by 7 array at a pitch of 26 by 17.8 um inside a ring of 32 dummy units, and the ten gain-code devices in a row below the array, each inside its own guard ring. The four C_F units sit next to the centre: CF0 (out) and CF1 (f1) left and right, the two CF2 units (f2) above and below. C_S has 42 units, an even count, so the centre unit is a spare and the C_S units come in 21 pairs about it. The 20 dB and 26 dB codes are then exactly common-centroid with C_S, and CF0 alone is one pitch off centre. A different C_S count only needs `cs_units` changed, and any unit left over inside the array (here the centre and two opposite corners) is shorted and tied to rx.

With 41 units the bank was a 5 by 9 array. At 42 units that shape leaves no room, and five columns would need 11 rows with eight spares, so the array went to seven columns. It is squarer and holds only three spares.

| layer | use |
|---|---|
| metal3 | bottom plates (the generator's) |
| metal4 | top plates, bottom-plate contacts, dummy ring, buses at the switch row and the inn bus |
| metal5 | one inn line over the top plates and one rx line over the bottom contacts of every column, the out, f1 and f2 lines in the channels, rx bus |
| metal1 to metal3 | finger straps and risers in the switch row |

Every dummy has its plates joined. The ring rows join across the channels and the ring columns strip to strip, so the ring is one metal4 net, taken to the vss bus at both lower corners.

## Results

From `signoff run signoff/preamp_core.toml --only drc,lvs,pex` on d7a7e37:

| check | figure |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 14 devices and 7 ports match (105 extracted devices) |
| size | 227.0 by 195.7 um, 44425 um2 (cap_bank.area_um2) |
| wiring | 1824 fF (cap_bank.wiring_fF) |

The largest wiring capacitances are inn to rx (1003 fF), rx to vss (364 fF, the C_S bottom plates) and inn to vss (143 fF). Most of it is the overlap that the extraction counts on every unit (below): inn to rx is 23.9 fF for each of the 42 C_S units, inn to f1 25.1 fF for one unit, inn to f2 48.7 fF for two and inn to out 25.1 fF for one. The plate lines add little to inn to out, so the gain ratio holds.

## Plate lines next to inn

The first draw (11 um units) had a 18 um column pitch, with the out, f1 and f2 lines 1.65 um from the inn line of their column. Their coupling to inn came to about 5 fF each, which adds straight to C_F in the codes that use the unit. We widened the pitch to 21 um and put each plate line next to the rx line of the next column instead, which left about 2 fF of routing. The 15.8 um units keep about the same 8.3 um channel between columns at a 26 um pitch. Since the inn line moved over the top plates (below), each plate line lies next to the rx line of its own column, 4.8 um from the inn line of the next.

## Plates facing the substrate

The metal3 plate of a MiM unit faces the substrate, and the top plate sits over it. The kit's sky130_fd_pr__cap_mim_m3_1 has c0 on the top plate (capm, reached through the MiM contact on metal4) and c1 on the metal3 plate. Magic extracts the device with the capm layer as its first terminal, and a lone 15.8 um unit, extracted by itself, gives 6.9 fF from its metal3 plate to the substrate and 1.6 fF from its top plate.

The first bank had C_S's top plates on rx and its metal3 plates on inn, so the summing node carried 42 bottom plates to the substrate and substrate or ground bounce reached the output through C_p/C_F. C_S now has its top plates on inn and its metal3 plates on rx, which the transducer's 2.5 nF holds. In the layout the two metal5 lines of every column traded nets: inn runs over the top plates, and rx over the bottom contacts. A spare unit reaches rx through its bottom contact.

The C_F units already had their top plates on inn, and they keep them there. Their metal3 plates are on out, f1 and f2, where about 7 fF each loads the OTA output next to the buffer it drives. Turned over, the four metal3 plates would add about 28 fF to inn and put a parked unit's substrate coupling back on the summing node.

| net pair, extracted (build/pex/cap_bank.spice) | before (7e2e4c6) | after (d7a7e37) |
|---|---|---|
| inn to vss | 378 fF | 143 fF |
| inn to rx | 1163 fF | 1003 fF |
| inn to out, f1, f2 | 29.7, 29.6, 56.1 fF | 25.1, 25.1, 48.7 fF |
| rx to vss | 157 fF | 364 fF |
| rx to out, f1, f2 | 6.4, 6.7, 9.8 fF | 8.3, 8.3, 12.8 fF |

No transistor sits on inn or rx in the bank, so these are all the wiring there is on the two nets. The vss node holds the substrate. Of the 143 fF left on inn, about 91 fF is in the array (the edges of 46 top plates and the inn lines), 33 fF is where the inn lines cross the top row of the dummy ring, which is on vss, and 20 fF is the inn bus. These parts come from a scratch extraction with the inn lines cut below the top ring row. Per millivolt of bounce the input now sees about 6 uV instead of 16 uV.

The change at tt, from `signoff sim signoff/areta.toml BENCH --corner tt --samples 0` on 7e2e4c6 and on d7a7e37, at 0 and 85 C:

| figure | before | after |
|---|---|---|
| gain error, 20 / 26 / 32 dB, 0 C | +0.231 / +0.170 / +0.045 dB | +0.236 / +0.182 / +0.059 dB |
| gain error, 20 / 26 / 32 dB, 85 C | +0.218 / +0.152 / +0.017 dB | +0.223 / +0.164 / +0.031 dB |
| input noise, 0 / 27 / 85 C | 9.01 / 9.51 / 10.60 uVrms | 8.93 / 9.42 / 10.51 uVrms |
| -3 dB bandwidth at 32 dB | 50.4 / 49.2 MHz | 51.2 / 50.0 MHz |
| phase margin, 20 dB code | 75.6 / 75.5 deg | 75.4 / 75.3 deg |
| phase margin in reset | 81.2 / 82.1 deg | 81.1 / 81.9 deg |

The lighter summing node raises the feedback factor, so the gain errors move up by 0.005 to 0.014 dB, the bandwidth gains 0.7 to 0.8 MHz and the 20 dB loop loses 0.2 degrees. The model bench reads the capacitance at the OTA's input, its own included, as 2.73 pF against 2.98 pF.

## Traps

- Magic can't stack via4 on the MiM contact (mimcc and via4 share the metal4 plane), and a via4 painted there removes the contact under it. Each top plate therefore reaches metal5 through a metal4 pad in the gap above its unit.
- The MOS generator's guard ring with contacts on all four sides gives mcon width and spacing errors at its corners. The switches use contacts on the left and right sides only (`viagl 100 viagr 100`), and the body is taken from the left side.
- Magic's extraction counts the metal4 to metal3 overlap over a MiM unit as wiring, on top of the device's own value. A lone 15.8 um unit extracts with 22.7 fF between its plates (4.5% of C_u), and a unit inside the array with about 24 fF (28 fF while the inn line lay over the edge of every C_S top plate). Every unit gets about the same, so the gain ratio moves by a few hundredths of a dB, but the extracted C_S and C_F read high. It is listed in `signoff/pending`.
- Anything drawn at a fixed distance from a unit's centre moves onto the unit when the unit grows. The buses above the array once sat at fixed heights over the top ring row and shorted inn to vss at 15.8 um (see the note on the grown dummy ring).
