# Reset switch layout

`layout/reset_pr.tcl` draws the cell as one row of kit devices, each in its own guard ring. The pseudo-resistor is a single two-finger pfet_01v8_lvt in its own n-well: inn on the left stripe, out on the right, and the shared middle stripe, both gates and the well ring joined on metal1 as mid. The transmission gate (SN, SP) and its half-size dummies (DN, DP) follow, with every finger strapped on metal2 and taken on metal3 to the metal4 buses. inn runs alone above the row, and out below it, past the control and supply buses. The switch has SN at 4 and SP at 8 fingers of 4 um (W = 16 and 32 um), and the dummies DN and DP half as many.

| check | figure |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 6 devices and 6 ports match (20 extracted devices) |
| size | 36.3 by 17.7 um, 644 um2 (reset_pr.area_um2) |
| wiring | 63.9 fF (reset_pr.wiring_fF) |

The figures are from `signoff run signoff/preamp_core.toml`.

## inn to out coupling

Whatever couples inn to out sits in parallel with C_F. In the first draw it was 10.1 fF (4% of the 11 um unit then in use, about 0.35 dB at 32 dB). Putting the out bus below the row, away from inn, brought it to 7.2 fF. The rest came from the switch's own fingers, where source and drain metal ran side by side over the full 4 um of each stripe.

The switch and dummies now have their source metal on the upper half of each stripe and their drain metal on the lower half (the generator's `viasrc +50 viadrn -50`), which gives 3.8 fF (0.8% of the 0.5 pF C_u). The price is some local interconnect in series. With wire resistance extracted (`parasitics = "rc"`), the on-resistance of the closed gate at 0.9 V, tt and 0 C is 171 ohm, against 166 ohm with full metal and 141 ohm from the capacitance-only extraction that signoff simulates.

For a while the switch was four times as wide, and the same arrangement gave 14.5 fF, which lowered the 32 dB gain of the extracted core by 0.45 dB (see the note on the reset switch coupling). At the present size it is 3.8 fF again.
