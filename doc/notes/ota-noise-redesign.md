# OTA resized for noise

The first cut met the noise row only at tt and slow_cold. Once vcm was made an AC ground (see the
note on the vcm hold), the OTA's own noise was what was left: at tt and 0 C the pair gave 6.5
uVrms, the folding sources 4.1 and the mirror 3.9. We raised the tail from 1.9 to 2.85 mA, widened
the pair, and then had to rebuild both loops' margins and the DC gain around it.

## What failed on the way

- Doubling every branch (tail 3.8 mA, pair 480/0.35, folding sources 1080/1) gave 7.5 uVrms at tt
  and 0 C, but the 20 dB margin fell to 29 to 36 degrees and the reset loop to 15 to 37 degrees.
  The folding pole stayed where it was while the pair's gm doubled.
- A 2 pF MIM on the output restored the 20 dB loop (62 to 66 degrees) and made the reset loop
  worse (17 to 32 degrees). In reset the OTA drives the 11 pF input node through the reset switch,
  and the switch and the output capacitor form a pole at 1/(R C_out C_in/(C_out + C_in)). Its
  phase lag at the crossover grows as gm R C_out / C_in, so a larger gm and a larger C_out both
  hurt.
- Shorter cascodes and mirror (L = 0.35 and 0.5 um) moved the folding and mirror poles up and gave
  the margins back, but the open-loop gain fell to 48 dB at slow_cold and 85 C, and the 32 dB gain
  error to -2.2 dB there. The cascode at slow_cold sat only 0.07 V above its saturation voltage,
  because its replica ran at six times its density.
- With the mirror at L = 0.5 um and 0.48 mA in the cascode branches, the mirror became the second
  noise source (4.1 uVrms per device).

## What we kept

- A resistor in series with the output capacitor. The lead zero keeps the output load a capacitor
  at the 20 dB crossover and lets the reset loop see mostly the input node, so both loops gained
  10 to 20 degrees at once (rz = 0.2, 0.4 and 0.8 kohm with 2 pF gave 57, 64 and 68 degrees in
  reset at slow_cold and 0 C).
- Cascodes back at L = 0.85 um, with the pcas replica (MP5) at their current density, so the
  folding sources keep about 0.3 V and the cascodes their headroom at every corner.
- The mirror at L = 1 um and 0.22 mA.
- The tail at 2.85 mA instead of 3.2 mA, which bought 2 to 3 degrees in reset for 0.5 uVrms.
- Capacitor units of 0.5 pF instead of 250 fF (see the note on the reset step). The 21 pF input
  node halves the reset loop's crossover, so the reset switch is back at its first size and the
  output load is 0.5 pF behind 1.8 kohm. With the larger C_F the 20 dB loop needs less of it.

| device | first cut | now |
|---|---|---|
| tail MT | 420/1, 1.9 mA | 640/1, 2.9 mA |
| pair M1, M2 | 240/0.35, 15.5 mS | 400/0.35, 23 mS |
| folding sources MP1, MP2 | 600/1, 1.1 mA | 900/1, 1.7 mA |
| cascodes MC1, MC2 | 160/0.85 | 320/0.85, 0.22 mA |
| mirror MN1, MN2 | 24/1 | 24/1 |
| mirror cascodes MN3, MN4 | 20/0.5 | 40/0.5 |
| output load | none | 0.5 pF MIM behind 1.8 kohm of res_high_po |
| capacitor unit | 250 fF | 500 fF |

## Results

From `signoff sim signoff/areta.toml noise|loop|bandwidth --samples 0 --schematic` at commit
2c6877e (the reset-loop gain at 10 kHz stands for the OTA's open-loop gain):

| corner | noise (uVrms) | 20 dB margin (deg) | reset margin (deg) | open-loop gain (dB) | bandwidth at 32 dB (MHz) |
|---|---|---|---|---|---|
| tt, 0 C | 8.80 | 74.9 | 83.1 | 65.2 | 64.1 |
| tt, 85 C | 10.37 | 74.9 | 84.1 | 64.1 | 61.8 |
| slow_cold, 0 C | 9.30 | 74.1 | 76.4 | 64.4 | 48.8 |
| slow_cold, 85 C | 11.05 | 75.7 | 81.8 | 62.3 | 47.7 |
| fast_hot, 0 C | 8.28 | 73.2 | 79.6 | 65.5 | 85.0 |
| fast_hot, 85 C | 9.71 | 72.2 | 82.7 | 65.2 | 80.5 |

The 8 uVrms stretch at tt is not met (9.29 uVrms at 27 C). It would take about twice the pair
current again, with its own margins to rebuild.
