# OTA layout

`layout/ota.tcl` draws the folded-cascode OTA from the kit's device generators, symmetric about
a vertical axis with M1's half on the left. The input pair sits in its deep n-well at the centre
and the tail device MT directly below it. A channel of ten metal3 risers runs down each side of
that stack, and beyond it stand the folding sources and the cascodes of that half. The mirror,
RZ and CC fill the bottom row, and the power-down switches sit above the left column under the
bias and supply tracks.

| region | contents |
|---|---|
| centre | M1 and M2 in two rows of 82 fingers (W = 5, L = 0.35) with their own guard ring, in a deep n-well whose n-well ring is tied to vdd; MT below, 8 rows of 40 fingers |
| channels, from the centre out | tail, vss, nbias, inp or inn, fa or fb, xa or out, pcas, vdd (cascode wells), ncas, pd |
| left column | MP1 (3 rows and 2 rows of 36 fingers), MC1 (2 rows of 32) |
| right column | MP2 and MC2, mirrored |
| bottom row | MD5, MN3, MN1, MN2, MN4, RZ (res_high_po, 1.41 by 7 um), then CC as two 11 um units in a row |
| top | MD3, MD4, MI1, MI2, MD1, MD2, then the tracks pd, pdb, nbias, ncas, pcas, pbias, vss and vdd |

Each device is strapped on metal2 inside its guard ring: one strap per net and row, with via1 on
every stripe of that net, out to the riser on the side where the net leaves. Gate pads carry a via1
each and are joined on metal2. Metal4 links the risers. Every port is labelled on metal in the top
cell (inp and inn on their risers, out on its metal4 link, the rest on the tracks), and the inner
nets carry labels too, so the extracted netlist reads like the schematic.

## Input pair

The 80 active fingers of each row come in groups of two that share a drain stripe, alternating
between M1 and M2 (AABB) and swapped in the second row, so both devices have their centroid at the
centre of the array. A dummy finger closes each end of a row with its gate, source and drain on
tail. M1's gates are taken from the outer pad rows and M2's from the inner ones, and each drain
strap runs on the side of its own gates. fa leaves the array on the left and fb on the right, over
equal lengths.

## Metal for the currents

The limits are the average DC current densities of the kit's technology LEF for sky130_fd_sc_hd
(at 90 C): 2.8 mA/um on metal1 and metal2, 6.8 mA/um on metal3 and metal4, and 0.48 mA for each
via2 or via3 cut.

| path | current | metal |
|---|---|---|
| pair sources to MT | 2.85 mA | one 0.8 um strap per row, two via2 cuts at each end, two 0.34 um risers (1.43 mA each) |
| MT sources to vss | 2.85 mA | two 0.34 um risers into the 2 um vss track, via3 arrays |
| fa and fb | 1.65 mA | 0.8 um pair straps with two via2 cuts, one 0.34 um riser |
| MP1 and MP2 to vdd | 1.65 mA each | 0.3 um straps per row (0.33 mA), one 0.34 um riser into the 2 um vdd track |

## Results

From `signoff run signoff/preamp_core.toml`:

| check | figure |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 20 devices and 10 ports match (1006 extracted devices, with parallel fingers merged and the four shorted dummies dropped) |
| size | 166.5 by 76.0 um, 12650 um2 (ota.area_um2) |
| wiring | 2353 fF (ota.wiring_fF) |

## Wire loads against the extraction

Drawing the OTA removed CWELL and the wire-load capacitors CW1 to CW6 from `cells/ota.sch`. The
table sets each estimate against all the wiring capacitance that Magic puts on the net.

| net | estimate | extracted | largest parts (fF) |
|---|---|---|---|
| fa | 15 fF | 306 fF | vdd 89.6, pbias 67.1, tail 66.0, xa 26.7, pcas 24.4, inp 20.0 |
| fb | 15 fF | 305 fF | the same, mirrored |
| out | 20 fF | 64.2 fF | fb 26.7, pcas 22.9, vdd 4.7, yb 4.3, vss 3.0 |
| xa | 10 fF | 83.7 fF | fa 26.7, pcas 22.7, vss 13.3, ncas 6.2, ya 6.1 |
| tail | 15 fF, and CWELL 330 fF to vdd | 439 fF | vdd 97.4 (the p-well on its deep n-well), nbias 80.7, vss 75.0, fa 66.0, fb 66.0 |
| inn | 10 fF | 67.8 fF | tail 26.1, inp 19.6, fb 18.8 |

The estimates priced lengths of wire. Most of the extracted figure sits inside the large
multi-finger devices instead: between neighbouring drain and source stripes, and between the
stripes and the gate fingers, which the kit's device model leaves out. fa to vdd and fa to pbias
are MP1's own stripes and gates, fa to tail is the pair's, and fa to xa and fa to pcas are MC1's.
The deep n-well junction extracts as 97 fF from tail to vdd, under a third of CWELL. inn's wiring
to the capacitor bank belongs to the level above and is not in these figures.

At the first draw's sizes, the 20 dB loop at tt and 0 C showed 73.1 degrees of phase margin with
these loads, against 71.8 on the bare schematic and 75.0 with the former estimates. At the present
sizes (tail 2.85 mA, CC 0.5 pF, RZ 1.8 kohm) the extracted core gives 75.6 degrees and a 73.1 MHz
crossover there. The schematic was not rerun at these sizes.

## Traps

- A Tcl procedure named `switch` replaces the language's own command, and the kit's generator
  then fails with a wrong number of arguments. The one-finger helper is called `single`.
- The pair's unused gate pads are metal1 islands under the least area (0.071 against 0.083 um2),
  so every pad is grown to 0.36 by 0.26 um whether it carries a via or not.
- A riser must reach past the via2 or via3 array at its end, or the cut's own metal3 pokes out
  narrower than 0.3 um. Each tap records its half height and the riser is drawn to cover it.
