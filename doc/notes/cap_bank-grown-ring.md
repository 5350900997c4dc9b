# Capacitor bank buses on the grown dummy ring

When the unit grew from 11 to 15.8 um, we first set only `unit_side` and a 26 um column pitch in
`layout/cap_bank.tcl`. DRC passed, but LVS reported inn and vss shorted.

The inn bus (metal4) and the rx bus (metal5) above the array were placed at fixed heights over the
centre of the top dummy row, 7.0 and 10.8 um. The metal of an 11 um unit reaches 5.7 um above its
centre, and that of a 15.8 um unit 8.1 um, so the inn bus now lay across the joined plates and
strips of the top ring row. The ring is tied to vss.

The buses now count from the top edge of the ring's metal3 (1.3 um to the inn bus, 5.1 um to the
rx bus), and the column lines start 0.5 um below the first array row's MiM layer. Both follow
the unit size, and at 11 um the geometry is as before. The other offsets in the script were
already taken from the unit's own edges or from the lower edge of the ring.

A bus lying on a dummy breaks no spacing rule, so only LVS shows it.
