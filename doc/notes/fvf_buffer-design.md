# FVF buffer

The buffer is a flipped-voltage follower that drives the ADC's 2 pF sampling load
from the OTA output. The follower M1 is an nfet_01v8_lvt in its own p-well inside a
deep n-well, with its body at `out`, so the output sits one gate-source voltage
below `in` without body effect. A PMOS source feeds a fixed current into M1's drain
`x`, and the shunt device M2 at `out` takes whatever the load needs. Because M1's
current is held, the gain from `in` to `out` is 1/(1 + 1/(gm ro)) of M1.

M2's gate is not driven from `x` directly. An lvt source follower (Mf, 80 uA) shifts
`x` down by about 0.62 V into `fb_drive`, and `fb_gate` is M2's gate. The level shift
keeps M1 in saturation at the top of the output range and M2 in saturation at the
bottom. The top level joins `fb_drive` and `fb_gate` with a wire, and the stability
testbench breaks the loop there. The MIM capacitor at `x` sets the dominant pole of
the loop.

| port | direction | function |
|---|---|---|
| in | input | OTA output, 0.9 V +-0.15 V |
| out | output | ADC sampling load, 2 pF |
| nbias | input | bias from beta_bias, 10 uA reference |
| pd | input | power-down, active high |
| vdd | supply | 1.8 V |
| vss | ground | |
| fb_drive | output | level-shifter output, joined to fb_gate |
| fb_gate | input | gate of M2 |

Sizing:

- M1 600/0.5 um lvt at 0.34 mA (7.2 mS, gm ro 78 at tt)
- M2 80/0.5 um lvt (4.7 mS, Vdsat 0.12 V)
- PMOS source 320/0.5 um from a 32/0.5 um diode fed with 40 uA, standard Vt for low
  leakage in power-down
- level shifter Mf 80/0.5 um lvt on an 80 uA sink
- both sinks mirror `nbias` with 2/1 um units (W=8 nf=4 and W=16 nf=8)
- C_c 60 x 60 um cap_mim_m3_1 (7.2 pF)
- well diodes: p-well to deep n-well 800 um2 and 120 um, substrate to deep n-well
  1300 um2 and 150 um

In power-down the enable switches open both sinks, `pg` is parked at `vdd`, and `x`
and `fb_gate` are pulled to ground, so no branch has a path from `vdd`.

## Results

From `benches/buffer_loop.spice`, where the buffer is driven by the extracted preamplifier core
in its own closed loop, listening at the 32 dB and the 20 dB codes, with the T/R switch closed
onto a source behind 2.5 nF and the real beta_bias. The probe breaks only the buffer's loop, at
`fb_drive` and `fb_gate`. Gain is |out/in| at 5 MHz at the 32 dB code, and the supply current
is the buffer's own (`signoff sim signoff/areta.toml buffer_loop --corner CORNER --samples 0`).

| corner | temp | OTA output (V) | out (V) | margin 32 dB (deg) | crossing 32 dB (MHz) | margin 20 dB (deg) | crossing 20 dB (MHz) | gain at 5 MHz | current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 C | 0.853 | 0.344 | 62.9 | 72.3 | 67.5 | 73.8 | 0.9878 | 0.381 |
| tt | 85 C | 0.899 | 0.427 | 64.1 | 75.0 | 68.5 | 76.6 | 0.9871 | 0.504 |
| slow_cold | 0 C | 0.846 | 0.325 | 64.1 | 53.1 | 68.4 | 54.3 | 0.9885 | 0.293 |
| slow_cold | 85 C | 0.880 | 0.399 | 65.0 | 55.9 | 69.2 | 57.0 | 0.9877 | 0.389 |
| fast_hot | 0 C | 0.868 | 0.368 | 62.1 | 99.9 | 66.8 | 102.6 | 0.9874 | 0.513 |
| fast_hot | 85 C | 0.930 | 0.465 | 63.6 | 102.7 | 67.9 | 105.4 | 0.9866 | 0.681 |

The 32 dB code is the worse one at every corner. Its OTA has less loop gain left at the
buffer's crossing, so its output impedance there is higher. The loop gain crosses unity once,
and its phase reaches -180 degrees near 340 MHz, 21 dB below unity (tt, 0 C). The loop gain
comes from Tian's two-run formula, with the voltage probe and the current probe at `fb_gate`.
On a two-pole test loop with a resistive load at the break, the same arithmetic gave 75.3
degrees at 161 MHz, as the analytic loop does. The gain limit 1/(1 + 1/50) is 0.9804. The
current follows the beta_bias reference, which falls at 0 C.

The bench first drove `in` through 1.2 kohm of res_high_po from a divider at `vdd`/2, and gave
58.6 to 63.4 degrees over the same corners. The preamplifier's own output impedance gives
62.1 to 65.0 degrees.

Input range, scratch testbench with an exact 10 uA reference, `in` swept from 0.75 to
1.05 V into 2 pF. Slope is the lowest incremental gain across the sweep.

| corner | out at 0.75 V | out at 0.9 V | out at 1.05 V | lowest slope | current (mA) |
|---|---|---|---|---|---|
| ss 1.62 V 0 C | 0.211 | 0.359 | 0.507 | 0.987 | 0.448 |
| tt 1.8 V 27 C | 0.250 | 0.398 | 0.546 | 0.986 | 0.460 |
| ff 1.98 V 85 C | 0.306 | 0.454 | 0.602 | 0.985 | 0.476 |

The output stays inside 0.2 to 0.75 V. The input capacitance at tt is 0.17 pF at
10 MHz and 0.11 pF at 100 MHz, and rises to 1.1 pF at 1 GHz, where the follower no
longer bootstraps M1's gate. A 0.3 Vpp, 5 MHz input through the same 1.2 kohm source gives 0.296 Vpp at the output
at ss 1.62 V 0 C, with the second harmonic at -47 dBc, and at ff 1.98 V 85 C, with
the second harmonic at -69 dBc. Power-down current, from a transient with
`pd` high, is 0.45 nA at tt and 60 nA at ff 1.98 V 85 C.
