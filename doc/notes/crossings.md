# Crossings of the ranges

The sign-off corners put process, supply, temperature and the passives together: slow and cold at low supply with high resistance and capacitance, fast and hot at high supply with low ones. Three crossings were run once, outside CI, to catch a block that depends on a pairing the corners don't make:

| name | process | vdd / vdd5 | temperature | res / cap |
|---|---|---|---|---|
| ff_lowvdd | ff | 1.62 / 4.5 V | 85 C | low / low |
| ss_lowrc | ss | 1.62 / 4.5 V | 0 C | low / low |
| ff_highrc | ff | 1.98 / 5.5 V | 85 C | high / high |

Each block's shortest bench ran at each crossing, with the drawn core extracted (`make pex`, layout of commit 13e56e6, circuits of a6f84e4), from a scratch configuration that has the three corners above, the cells, the benches and no rows:

    signoff sim CROSSINGS.toml BENCH --samples 0

for BENCH in loop (OTA, capacitor bank, reset switch), gain (the same with the buffer), buffer_loop (buffer), startup (bias), noise and bandwidth (the T/R switch in the signal path, with the core) and powerdown (level shifters, T/R switch and sequencer in power-down). The configuration is not committed: it is `signoff/areta.toml` with the corners replaced and the rows removed.

| bench, figure | limit | ff_lowvdd | ss_lowrc | ff_highrc |
|---|---|---|---|---|
| loop, phase margin at 20 dB | at least 55 deg | 72.3 | 70.6 | 76.8 |
| loop, reset phase margin at 32 dB, with the pair open and RX clamped, as in TRANSMIT; with the pair closed (BIAS, SETTLE, RETURN, RELEASE) the margin is lower and this figure does not cover it | at least 45 deg | 75.3 | 66.6 | 85.8 |
| gain, error at 32 / 26 / 20 dB | within 0.5 dB | -0.25 / +0.00 / +0.14 | -0.04 / +0.13 / +0.21 | +0.08 / +0.18 / +0.24 |
| buffer_loop, phase margin | at least 45 deg | 60.8 | 60.4 | 62.1 |
| startup, settling | at most 1 us | 0.030 | 0.029 | 0.027 |
| noise, 0.5 to 15 MHz at 32 dB | at most 15 uVrms | 10.19 | 8.60 | 10.97 |
| bandwidth at 32 dB | at least 20 MHz | 55.6 | 58.9 | 40.1 |
| powerdown, supply current with the clock running | at most 5 uA | 0.068 | -0.004 | 0.114 |

Every figure meets its row. The power-down current below zero at ss_lowrc is the clock source supplying the difference, as at slow_cold (see the power-down bench). The smallest margins are the 32 dB gain error at ff_lowvdd (-0.25 dB, 0.25 dB inside the limit: the OTA's headroom at 1.62 V and 85 C), and the pair-open reset phase margin at ss_lowrc (66.6 deg, 21.6 deg above its limit), so no crossing is kept as a project row.

What was mended: an earlier round of the same crossings on the schematics, before the OTA was drawn, found the reset loop's margin smallest at slow process with low capacitance. Commit 2b6d8e6 answered it with the OTA at 2.85 mA, a stronger reset pmos with an inv_4 driver and a lead resistor in series with the compensation capacitor. The figures before that change were not kept; the table above is the run on the present design.

Slow and cold is a sign-off corner already, and the whole-circuit benches (system, early_transmit) were not run at the crossings.
