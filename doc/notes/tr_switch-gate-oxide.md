# Gate oxide of the T/R switch

The level shifters drove the gates of Ma, Mb and Mc to `vdd5`. When the pair closes into the
transducer's ring-down, the return current through Ma and Mc takes `tx` and `s` below ground, so
at fast_hot (`vdd5` 5.5 V) Ma saw 5.77 V from gate to `tx` and Mc 5.63 V from gate to `s`, on every
scan line. The kit gives the g5v0d10v5 devices 0 to 5.5 V from gate to source (SkyWater SKY130
PDK documentation, device details, 5.0V/10.5V NMOS FET).

The dip is the return current times the resistance of the path, so no sizing of the switch keeps
`tx` at or above ground. A scratch testbench (the switch and both shifters, the transducer and the
pulser, closing 26 ns after the burst) gave `tx` at -0.44 V and `s` at -0.21 V at fast_hot for the
earliest closing, and a gate at 5.5 V then sees 5.94 V.

We also found the shifter itself over the limit. Its latch nodes swing from 0 to `vdd5`, and the
input edge couples through the pull-down's gate overlap onto the node it has just released, which
undershot to -0.53 V at fast_hot. The latch PMOS then saw 6.03 V from gate to source.

## Fix

- Every 5 V node of the shifter now runs from `vgh`, one diode-connected thick-oxide PMOS (M11,
  50/0.5 um) under `vdd5`, and the PMOS wells sit on `vgh` too. A stack of four 0.42/20 um
  thick-oxide NMOS with their gates on `vdd` bleeds 0.12 to 0.29 uA from `vgh`, which sets the
  drop at 0.84 V (slow_cold), 0.74 V (tt) and 0.58 V (fast_hot) and keeps it defined in
  power-down, where Mc's gate stays high for as long as PD does.
- Ma, Mb and Mc are widened from 680 to 750 um, which keeps their on-resistance at `vdd5` = 4.5 V
  with the lower gate: 2.79 ohm at tt (2.84 before), 2.71 ohm at ss and 0 C (2.71), 3.22 ohm at tt
  and 85 C (3.31), each device at 10 mV from its own DC scratch testbench.
- The rising edge of `sw_g` now takes 8 to 10 ns from 10 to 90% through M11, against 1.7 to
  1.9 ns, and the delay grew from 1.6 to 2.4 to 3.1 ns. The falling edge, which opens the pair
  before a burst, is unchanged. The bleeds add 0.58 uA to the power-down current at fast_hot.

## Results

`signoff sim signoff/areta.toml system --samples 0` at each corner, largest gate-to-terminal
voltage of any thick-oxide device over the whole run (`gate_stress_v`):

| corner | before, Ma from gate to `tx` | after | worst device after |
|---|---|---|---|
| tt | 5.24 V (system bench on 7e2e4c6) | 4.72 V | latch PMOS of the `sw_g` shifter |
| slow_cold | not run | 4.07 V | Ma |
| fast_hot | 5.77 V (design review) | 5.00 V | Mc |

The scratch testbench gave at most 5.28 V at the crossings of ff and ss with 0 and 85 C and
`vdd5` at 4.5 and 5.5 V, and 5.10 V for Ma at fast_hot with the earliest closing.
