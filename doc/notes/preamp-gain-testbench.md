# Run time of the gain bench

The gain bench took several minutes a run, and it runs at every corner at 0 C and 85 C and again
under the planted fault. Almost all of it was the open-loop DC sweep of the OTA (1001 points of
10 uV). The three closed-loop transients took about 6 s each.

The deck held the closed-loop receive path and the open-loop OTA side by side, so ngspice solved
the whole circuit again at every point of the sweep. The closed-loop receive path does not
converge by plain Newton from its own previous solution, even when nothing in it changes (a sweep
of a source behind a capacitor showed the same), and ngspice fell back to dynamic gmin stepping at
every point, about 700 iterations each. Holding the reset or the bias on, or the level shifters
replaced by sources, did not change that. The open-loop OTA alone converges at every point
without gmin stepping.

The fix splits the deck:

| bench | circuit | figures |
|---|---|---|
| gain | receive path in the listening state into 2 pF, three transients | error_20db, error_26db, error_32db, buffer_gain |
| ota_gain | bias, OTA, buffer and 2 pF, open loop, `op` and the same DC sweep | ota_dc_gain_db, ota_peak_gain_db |

Both keep their definitions, their sources and their step. The two circuits shared only ideal
sources, so neither figure depended on the other circuit being in the deck.
