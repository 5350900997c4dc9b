# vcm as an AC ground

With 2.5 pF on vcm the noise row failed at fast_hot and 85 C (26.3 uVrms). The bias core's noise
reaches vsrc through MP7, passes the pseudo-resistor into vcm, and vcm is the pair's
non-inverting input, so it counts one to one. The pseudo-resistor falls to a few Mohm when hot, so
the filter it forms with the hold capacitor moves up in frequency exactly where it is needed.

## Hold capacitor alone

20 pF on vcm took the fast_hot 85 C figure to 12.5 uVrms. It failed in two other ways:

- The startup testbench read vcm 112 mV (tt) to 236 mV (slow_cold) short of its final value when
  fast fell. The 60 uA replica branch can't charge 20 pF in the 300 ns of BIAS.
- The 20 dB margin fell from 56.3 to 52.8 degrees at tt. A stiffer vcm no longer gives way to the
  tail coupling through the pair, which raises the loop gain near the crossover (this was fixed
  in the OTA, see the note on the OTA's noise).

## What we kept

The pseudo-resistor devices are four times longer (L = 1.4 um), and the hold capacitor is 5 pF. The
filter corner falls with R C, so this is 2.8 times lower than 20 pF on the short devices, while
the bypass only has to charge 5 pF. The replica branch (MP7, MV, R4) runs at 120 uA instead of 60
uA for the same reason. The bias core no longer appears among the eight largest contributions at
fast_hot and 85 C (under 1.4 uVrms each).

## Start-up kick through the pair

Even with 5 pF, vcm was still 8.6 mV (tt) and 55 mV (slow_cold) off when fast fell. A probe on the
pair's gate showed why. The OTA came out of power-down with its folding nodes collapsed to the
tail, and they recovered only near the end of BIAS. Their 1 V swing through the gate-drain
capacitance of the large pair (about 0.7 pF in triode) put 0.7 pC on vcm after the bypass had
nearly finished. The slow part was the bias lines. Each diode slews its line with only its own
current: pbias (100 uA into 13 pF of folding-source gates) and pcas (10 uA into 3.5 pF of cascode
gates) both took about 300 ns at slow_cold.

We doubled the nbias and pbias diode currents (80 and 200 uA) and gave the pcas replica 40 uA,
each at the density it had before, so every mirror ratio is unchanged. The OTA now settles within
the first half of BIAS, and vcm is within 0.3 mV of its final value at every corner in the
startup testbench.

## Matching

L14 showed one mismatch sample 79 mV high on vcm and 40% high on supply current. vcm is set by
the replica's current through R4, so it follows the core current. The core devices are now 16
times wider at the same length (M1 32/1, M2 128/1, MP1 and MP2 64/1) at 160 uA, and R4 is 1.41 um
wide. In ten fixed-seed samples of the startup testbench at tt (`signoff sim
signoff/areta.toml startup --corner tt --samples 10`), the spread fell as follows:

| core | vcm (V) | sigma | supply (mA) | sigma |
|---|---|---|---|---|
| first cut, 10 uA | 0.814 to 0.890 | 22 mV | 3.45 to 4.78 | 0.39 mA |
| four times wider, 40 uA | 0.844 to 0.880 | 10 mV | 3.96 to 4.57 | 0.19 mA |
| 16 times wider, 160 uA (kept) | 0.857 to 0.877 | 5.8 mV | 4.43 to 4.74 | 0.10 mA |

A core at L = 2 um gave about the same spread, but its mirrors at L = 1 um then ran at other
ratios, so we kept one length throughout.
