# T/R switch

The switch joins the transducer node `tx` to the preamplifier input `rx` through two
back-to-back thick-oxide NMOS (Ma, Mb). Their common source `s` and their bodies sit in
one p-well inside a deep n-well tied to `vdd5`, so neither drain diode conducts when
`tx` swings from 0 to 5 V with the pair open. Mc returns `s` to ground from the
substrate with its body at `vss`. Mk is a core-voltage clamp from `rx` to ground, and
two res_high_po bleeds hold both sides at ground.

| port | direction | level |
|---|---|---|
| tx | inout | transducer node, 0 to 5 V in transmit |
| rx | inout | preamplifier input capacitor |
| sw_g | input | gates of Ma and Mb, 0 or a diode drop under `vdd5`, from a level shifter |
| rtz_g | input | gate of Mc, the same from the second level shifter |
| clamp | input | gate of Mk, 1.8 V logic |
| vdd5 | supply | deep n-well bias |
| vss | ground | substrate |

Sizing:

- Ma, Mb and Mc are 750/0.5 um nfet_g5v0d10v5 in 75 fingers (680 um before the gate drive came down by a diode drop), equal so that the
  ring-down current splits its drop between the Ma drain and the Mc drain
- Mk is 30/0.15 um nfet_01v8 (30 ohm at tt and 1.8 V, 33 ohm at ss 1.62 V 0 C, 41 ohm at ss 1.62 V 85 C)
- R_TX is four 5.73/34 um res_high_po legs in parallel (500 ohm), which keeps the
  10 mA of the burst at about 0.44 mA per um of width
- R_RX is 0.35/49.3 um res_high_po (50 kohm)
- the well diodes are kit parasitic models: p-well to deep n-well 3200 um2 and
  250 um of edge, substrate to deep n-well 4500 um2 and 280 um of edge

## Results

Scratch testbenches with the kit models. Resistances are measured at 10 mV, `tx`
held at DC, with the other device of the path fully on.

| corner | supply | Ma + Mb (ohm) | Ma + Mc (ohm) | R_TX (ohm) | C at rx, listening (pF) | C at rx, pair open (pF) |
|---|---|---|---|---|---|---|
| tt 27 C | 5.0 V | 5.59 | 5.59 | 500 | 1.12 | 0.35 |
| tt 27 C | 4.5 V | 5.80 | 5.80 | 500 | 1.12 | 0.35 |
| tt 85 C | 4.5 V | 6.79 | 6.80 | 516 | 1.14 | 0.35 |
| ss 0 C | 4.5 V | 5.51 | 5.51 | 492 | 1.15 | 0.36 |
| ff 85 C | 5.5 V | 6.16 | 6.16 | 517 | 1.10 | 0.33 |

The capacitance at `rx` is taken at 10 MHz with `tx` at AC ground, so it excludes the
transducer. Listening means the pair closed with Mc and Mk open.

Charge is measured with `tx` and `rx` held at 0 V by the testbench, with 10 ns gate
edges through 100 ohm.

| corner | pair closes, onto tx and onto rx (pC) | Mc opens, onto tx and onto rx (pC) | gate charge sw_g / rtz_g (pC) |
|---|---|---|---|
| tt 27 C, 5.0 V | +4.04 each | -1.06 each | 11.1 / 5.6 |
| ss 0 C, 4.5 V | +3.47 each | -0.93 each | 9.8 / 4.9 |
| ff 85 C, 5.5 V | +4.64 each | -1.20 each | 12.6 / 6.3 |

The `sw_g` load is about 2.2 pF and the `rtz_g` load about 1.1 pF.

### Junctions through transmit

The testbench drives the Butterworth-Van Dyke transducer (2.5 nF static, 8.5 ohm,
0.34 uH and 0.75 nF) with seven 0 to 5 V cycles at 10 MHz through 4 ohm and 2 ns
edges. The pulser holds 0 V to the end of the last period and then goes high
impedance. The pair is open during the burst with Mc and Mk on, and `sw_g` rises in
10 ns starting 26, 55 or 85 ns after the last falling edge. `rx` carries the 10 pF
input capacitor returned to 0.9 V. Forward voltage is the highest value from the
burst to 2.2 us after it.

| corner, closing delay | Ma drain | Mb drain | Mc drain | Mk drain | p-well to DNW | substrate to DNW | lowest tx |
|---|---|---|---|---|---|---|---|
| tt, 26 ns | 0.199 | 0.029 | 0.185 | 0.170 | -4.67 | -5.00 | -0.384 |
| tt, 55 ns | 0.165 | 0.030 | 0.153 | 0.140 | -4.69 | -5.00 | -0.317 |
| tt, 85 ns | 0.108 | 0.009 | 0.100 | 0.092 | -4.89 | -5.00 | -0.209 |
| ss 0 C 4.5 V, 26 ns | 0.196 | 0.025 | 0.184 | 0.170 | -4.17 | -4.50 | -0.380 |
| ss 0 C 4.5 V, 85 ns | 0.108 | 0.008 | 0.101 | 0.093 | -4.39 | -4.50 | -0.209 |
| ff 85 C 5.5 V, 26 ns | 0.208 | 0.031 | 0.194 | 0.178 | -5.17 | -5.50 | -0.402 |
| ff 85 C 5.5 V, 85 ns | 0.112 | 0.009 | 0.104 | 0.095 | -5.39 | -5.50 | -0.216 |

Voltages are in volts, positive meaning forward. The worst case is the earliest
closing, where the pair is already closed when the pulser releases and the first
negative swing of the ring-down is shared by Ma and Mc. The sources of Ma, Mb, Mc and
Mk sit at their own bodies. The gate edge lifts `s` by up to 0.33 V while the pair
closes. That reverse-biases the Mc drain, and `rx` follows through Mb, so the Mb drain
stays near 0.03 V.
