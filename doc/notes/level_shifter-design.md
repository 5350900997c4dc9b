# Level shifter

The cell translates a 1.8 V control to a 5 V gate drive for the T/R switch. A 1.8 V
inverter makes the complement of `in`, and the two drive the thick-oxide pull-downs
of a cross-coupled stage with weak thick-oxide PMOS loads. The latch node `set` goes
to `vdd5` when `in` is high. Two 5 V inverters follow, so the cell is non-inverting,
and the last one drives the switch gates (about 2 pF). The 5 V side runs from `vgh`, a
diode drop under `vdd5`, so that no gate of the switch or of the cell itself sees more than
5.5 V while the transducer rings below ground (see the note on the switch's gate oxide).

| port | direction | supply |
|---|---|---|
| in | input | vdd |
| out | output | vdd5 |
| vdd | supply | 1.8 V |
| vdd5 | supply | 5 V |
| vss | ground | |

Sizing:

- pull-downs 4/0.5 um against 1/1 um loads, so the latch flips at 1.62 V gate drive
  at slow_cold
- output stage 10/0.5 um NMOS and 25/0.5 um PMOS, fed by a 2/5 um inverter
- input inverter at 0.5 um length with an hvt PMOS, because `in` is high in power-down
- `vgh` from a 50/0.5 um diode-connected PMOS, held by a bleed of four 0.42/20 um NMOS in series
  (0.12 to 0.29 uA)

## Results

The table below is the cell before `vgh` was added. With it, the rising edge into the switch's
pair takes 8 to 10 ns and the delay 2.4 to 3.1 ns, and the power-down current from `vdd5` is
0.12 to 0.29 uA (see the note on the switch's gate oxide).

Scratch testbench: `in` from 50 ohm with 1 ns edges, `out` into 2 pF. Delays are from
`in` at half `vdd` to `out` at half `vdd5`, edges are 10 to 90 %. Supply currents are
transient averages with `in` static.

| corner | delay rise / fall (ns) | edge rise / fall (ns) | vdd5 current, in low / high (nA) | vdd current, in low / high (nA) |
|---|---|---|---|---|
| tt 1.8 / 5.0 V 27 C | 1.59 / 1.91 | 1.45 / 1.59 | 0.049 / 0.056 | 0.002 / 0.002 |
| slow_cold 1.62 / 4.5 V 0 C | 1.80 / 2.40 | 1.54 / 1.63 | 0.020 / 0.019 | 0.002 / 0.002 |
| fast_hot 1.98 / 5.5 V 85 C | 1.48 / 1.72 | 1.45 / 1.66 | 1.44 / 2.08 | 0.006 / 0.003 |

Driving the gates of the current `tr_switch` draft instead (Ma and Mb on `sw_g`, Mc
on `rtz_g`), the 10 to 90 % edges were 1.67 to 1.91 ns on `sw_g` and 0.87 to 1.00 ns
on `rtz_g` over the three corners, and the `sw_g` delay was 1.55 to 1.82 ns.

Each switching cycle into 2 pF draws about 11 pC from `vdd5` at tt, of which 10 pC is
the load.

## Input inverter leakage

The first draft used a minimum-length `pfet_01v8` (2/0.15 um) in the input inverter.
With `in` high, which is the power-down state of both instances, it leaked 97 nA from
`vdd` at fast_hot. We changed it to an hvt PMOS of 1/0.5 um and a 0.5/0.5 um NMOS.
The leakage fell to 3 pA and the delay grew by about 0.3 ns on the falling edge.
