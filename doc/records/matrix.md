# Gain and bandwidth matrix

Written by `make matrix` through scripts/record.py, do not edit. Small-signal gain at 5 MHz and the upper -3 dB bandwidth at each code (0 for 32 dB, 1 for 26 dB, 2 for 22.5 dB, 3 for 20 dB), source in series with 2.5 nF, through the switch, into 2 pF, extracted core.

`signoff sim sweeps/sweeps.toml matrix --corner tt --samples 0 -j 2 --at code=0,1,2,3 --at temp=0,85`: passed

```
matrix tt code=0.0 temp=0.0: gain_5mhz_db=31.955..31.955, peak=31.955, f3db=5.0417e+07, error_db=-0.04488, f3db_mhz=50.417, peaking_db=-0.00026
matrix tt code=0.0 temp=85.0: gain_5mhz_db=31.94..31.94, peak=31.94, f3db=4.9246e+07, error_db=-0.05961, f3db_mhz=49.246, peaking_db=-0.00026
matrix tt code=1.0 temp=0.0: gain_5mhz_db=26.078, peak=26.078, f3db=9.2552e+07, error_db=0.0779, f3db_mhz=92.552, peaking_db=-8e-05
matrix tt code=1.0 temp=85.0: gain_5mhz_db=26.067..26.067, peak=26.067, f3db=9.1641e+07, error_db=0.06669, f3db_mhz=91.641, peaking_db=-9e-05
matrix tt code=2.0 temp=0.0: gain_5mhz_db=22.619..22.619, peak=22.619, f3db=1.1439e+08, error_db=0.11855, f3db_mhz=114.39, peaking_db=-3e-05
matrix tt code=2.0 temp=85.0: gain_5mhz_db=22.609..22.609, peak=22.609, f3db=1.1608e+08, error_db=0.10879, f3db_mhz=116.08, peaking_db=-3e-05
matrix tt code=3.0 temp=0.0: gain_5mhz_db=20.138..20.138, peak=20.138, f3db=1.2739e+08, error_db=0.13798, f3db_mhz=127.39, peaking_db=-2e-05
matrix tt code=3.0 temp=85.0: gain_5mhz_db=20.129..20.129, peak=20.129, f3db=1.307e+08, error_db=0.12905, f3db_mhz=130.7, peaking_db=-2e-05
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.matrix/spec
```

`signoff sim sweeps/sweeps.toml matrix --corner slow_cold --samples 0 -j 2 --at code=0,1,2,3 --at temp=0,85`: passed

```
matrix slow_cold code=0.0 temp=0.0: gain_5mhz_db=31.87..31.87, peak=31.869, f3db=3.9178e+07, error_db=-0.13041, f3db_mhz=39.178, peaking_db=-0.00044
matrix slow_cold code=0.0 temp=85.0: gain_5mhz_db=31.811..31.811, peak=31.811, f3db=3.871e+07, error_db=-0.18856, f3db_mhz=38.71, peaking_db=-0.00044
matrix slow_cold code=1.0 temp=0.0: gain_5mhz_db=26.044..26.044, peak=26.044, f3db=7.6336e+07, error_db=0.04363, f3db_mhz=76.336, peaking_db=-0.00013
matrix slow_cold code=1.0 temp=85.0: gain_5mhz_db=26.008..26.008, peak=26.007, f3db=7.3257e+07, error_db=0.00754, f3db_mhz=73.257, peaking_db=-0.00014
matrix slow_cold code=2.0 temp=0.0: gain_5mhz_db=22.596, peak=22.596, f3db=9.4284e+07, error_db=0.096, f3db_mhz=94.284, peaking_db=-6e-05
matrix slow_cold code=2.0 temp=85.0: gain_5mhz_db=22.569..22.569, peak=22.568, f3db=9.2079e+07, error_db=0.06855, f3db_mhz=92.079, peaking_db=-6e-05
matrix slow_cold code=3.0 temp=0.0: gain_5mhz_db=20.122..20.122, peak=20.122, f3db=1.0504e+08, error_db=0.12206, f3db_mhz=105.04, peaking_db=-2e-05
matrix slow_cold code=3.0 temp=85.0: gain_5mhz_db=20.099..20.099, peak=20.099, f3db=1.032e+08, error_db=0.09924, f3db_mhz=103.2, peaking_db=-4e-05
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.matrix/spec
```

`signoff sim sweeps/sweeps.toml matrix --corner fast_hot --samples 0 -j 2 --at code=0,1,2,3 --at temp=0,85`: passed

```
matrix fast_hot code=0.0 temp=0.0: gain_5mhz_db=32.011..32.011, peak=32.011, f3db=6.5649e+07, error_db=0.01124, f3db_mhz=65.649, peaking_db=-0.00014
matrix fast_hot code=0.0 temp=85.0: gain_5mhz_db=32.026..32.026, peak=32.026, f3db=6.3036e+07, error_db=0.02625, f3db_mhz=63.036, peaking_db=-0.00011
matrix fast_hot code=1.0 temp=0.0: gain_5mhz_db=26.104..26.104, peak=26.104, f3db=1.2347e+08, error_db=0.10372, f3db_mhz=123.47, peaking_db=-4e-05
matrix fast_hot code=1.0 temp=85.0: gain_5mhz_db=26.105, peak=26.105, f3db=1.2015e+08, error_db=0.1049, f3db_mhz=120.15, peaking_db=-3e-05
matrix fast_hot code=2.0 temp=0.0: gain_5mhz_db=22.638..22.638, peak=22.638, f3db=1.5487e+08, error_db=0.13771, f3db_mhz=154.87, peaking_db=-1e-05
matrix fast_hot code=2.0 temp=85.0: gain_5mhz_db=22.635..22.636, peak=22.635, f3db=1.552e+08, error_db=0.13547, f3db_mhz=155.2, peaking_db=0
matrix fast_hot code=3.0 temp=0.0: gain_5mhz_db=20.152..20.152, peak=20.152, f3db=1.7352e+08, error_db=0.15226, f3db_mhz=173.52, peaking_db=1e-05
matrix fast_hot code=3.0 temp=85.0: gain_5mhz_db=20.149..20.149, peak=20.149, f3db=1.7606e+08, error_db=0.14873, f3db_mhz=176.06, peaking_db=2e-05
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.matrix/spec
```

