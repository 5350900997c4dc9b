# Overload recovery

The `overload` bench in `sweeps/sweeps.toml` drives the whole circuit at 32 dB with a 60 mV,
10 MHz echo source behind the transducer for 1 us, about 60 times the output range, and reads the
ADC's samples against their level before the echo. `make variants` records it at tt.

At tt the OTA output swings from 0.07 to 1.64 V during the echo and the summing node moves 13 mV
off vcm. The output is back within 20 mV of its earlier level 0.34 us after the echo, but it stays
6.5 mV low from 1 to 2 us after it and 6.1 mV low at the end of the run, 2.5 us after it (`make
variants` on ab29174, recorded in `doc/records/variants.md`). That
offset decays only through the pseudo-resistors (0.2 Gohm on 0.5 pF of C_F is 0.1 ms at tt), which
this run is far too short to show.

## Where the offset sits

With the summing node back at vcm, the charge on it is conserved, so the output moves by the
closed-loop gain (about 45) times any step on vcm or on `rx`, plus whatever charge crossed onto the
summing node during the echo, over C_F. From the waveforms of the bench's first run, on the tree
of 107b7db with the 12-cycle BIAS, which read 6.4 mV (means over 0.3 us before the echo and from
1 to 2 us after it):

| contribution | step | at the output |
|---|---|---|
| vcm, moved during the echo (mechanism not isolated) | -0.06 mV | about -2.6 mV |
| transducer node, still discharging through R_TX | +0.034 mV | about -1.4 mV |
| charge onto the summing node, the remainder | | about -2.4 mV |

A short deck of the receive path without the sequencer (schematic cells, rst released before the
echo) gave -1.8 mV with the pseudo-resistor, -2.0 mV with two pairs in series and -2.2 mV with no
feedback pseudo-resistor at all, and -1.8 and -1.4 mV with the reset switch's NMOS or PMOS
removed. Neither the pseudo-resistor nor the reset switch carries the charge, so we made no change
to either.

## Status

The overload recovery is stated in the datasheet as measured. We have not yet found a change that
brings the baseline back within 5 mV: a larger vcm hold capacitor and a clamp on the OTA output
are the next candidates, and neither was tried.
