# OTA output pulled off its operating point by gmin

The first `signoff run signoff/preamp_core.toml` with the drawn capacitor bank and reset switch (and the schematic OTA) put the OTA output at 0.338 V at slow_cold and 0 C, against 0.84 to 0.90 V at every other corner and 0.865 V with all three cells as schematics. The loop gain at 10 kHz fell from 42.7 to 29.9 dB there, and the 20 dB loop showed 83.5 degrees of phase margin, a figure that met its row only because the OTA had left its operating point.

inn is held at DC only by the pseudo-resistor, which we measured at 47 Gohm near zero bias at ss, 1.62 V and 0 C (0.21 Gohm at tt, 1.8 V and 27 C). ngspice puts its gmin, 1e-12 S by default, across every junction, so each MOS adds a fixed leak of about 0.8 pA per junction on inn, whatever its size. One pfet_01v8_lvt at 0.85 V with its well at 1.62 V drew 1.54 pA as a single W=32, nf=8 instance and 12.3 pA as eight W=4, nf=1 devices, and 0.016 pA for the eight with gmin=1e-15. Magic extracts every finger as a device of its own, so the drawn reset switch and dummies put 16 devices on inn where the schematic has 4. The net 5 pA into inn, across the pseudo-resistor, moved the output 0.52 V. The kit's junction areas play no part (setting every area and perimeter to zero left 0.330 V).

We set `options = "gmin=1e-15"` in the `[spice]` table of `signoff/preamp_core.toml`. At every corner the output now sits at 0.846 to 0.898 V on the extracted cells and within 1.2 mV of the schematic, and the 20 dB phase margin is 59.5 to 62.7 degrees with the schematic OTA. No run failed to converge.

To keep a met margin from hiding a lost operating point again, `core_loop` also prints the OTA output's DC level (`ota_out_v`), and the project row `core_output_dc` holds it between 0.55 and 0.95 V, so that a 0.15 V swing stays inside 0.4 to 1.1 V.

## Caveats

- `signoff/areta.toml` sets gmin=1e-15 as well, so the whole circuit with the extracted core runs with the same setting.
- With gmin=1e-15 the kit's models give the switch nfet (W=16, nf=4, drain and source at 0.85 V, ss and 1.62 V) 2 fA of leakage at 0 C and 6.9 pA at 85 C. The pseudo-resistor falls to 79 Mohm at 85 C, so that leakage moves the output by under 1 mV at either temperature.
