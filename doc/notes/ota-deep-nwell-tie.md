# Deep n-well of the input pair left floating

The first OTA layout passed DRC and LVS, yet its extracted netlist held a node named after the
deep n-well (`well_n30_985_n7_945_dw`) with only a 1e15 ohm resistor to ground, 105 fF to tail and
129 fF to vss. The pair's p-well sat on a well that nothing biased.

The kit's `sky130::deep_nwell_draw` puts its n-tap ring, on local interconnect, 0.03 um outside the
deep n-well's edge. We had placed the metal1 strip and its contacts that tie the ring to vdd 0.43 um
outside, where the n-well ring is but the tap is not, so the contacts landed on local interconnect
of their own over field oxide. LVS has no device on the well and so could not see it.

We moved the strip onto the tap ring (`ring_top` is the deep n-well edge plus 0.03 um). The well
node is gone from the extracted netlist and tail now sees 106 fF to vdd through the junction.

After any change near the deep n-well, the extracted netlist should have no node but the labelled
ones and the substrate.
