# Whole-circuit variants

Written by `make variants` through scripts/record.py, do not edit. TX_EN in SETTLE at tt; PD raised 5 ns before and 5 ns after TX_EN falls at slow_cold; TX_EN falling 0.1 ns before, at and 0.1 ns after a rising clock edge at slow_cold.

`signoff sim sweeps/sweeps.toml system_variant --corner tt --samples 0 --at tx_start=5.625e-7`: passed

```
system_variant tt tx_start=5.625e-07: gate_during_burst_v=0.016162, junction_forward_v=0.15376, closing_after_burst_ns=66.567, return_cycles=23.92, release_unclamp_cycles=9, sequence_errors=0, ready_at_end=1, rx_at_release_mv=0.18424, out_spread_mv=0.56952
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.system_variant/spec
```

`signoff sim sweeps/sweeps.toml system_variant --corner slow_cold --samples 0 -j 3 --at pd_rise=2.3575e-6,2.3675e-6`: passed

```
system_variant slow_cold pd_rise=2.3575e-06: gate_during_burst_v=0.013852, junction_forward_v=0.19313, pd_after_tx_en_fall_ns=-3.9999, off_at_end=1, supply_end_ua=0.86972
system_variant slow_cold pd_rise=2.3675e-06: gate_during_burst_v=0.013852, junction_forward_v=0.19094, pd_after_tx_en_fall_ns=6, off_at_end=1, supply_end_ua=0.97984
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.system_variant/spec
```

`signoff sim sweeps/sweeps.toml system_variant --corner slow_cold --samples 0 -j 3 --at tx_start=1.6259e-6,1.626e-6,1.6261e-6`: passed

```
system_variant slow_cold tx_start=1.6259e-06: gate_during_burst_v=0.013361, junction_forward_v=0.1533, closing_after_burst_ns=54.44, return_cycles=23.91, release_unclamp_cycles=9, sequence_errors=0, ready_at_end=1, rx_at_release_mv=-0.013269, recovery_us=0.13312
system_variant slow_cold tx_start=1.626e-06: gate_during_burst_v=0.013391, junction_forward_v=0.1095, closing_after_burst_ns=79.451, return_cycles=23.91, release_unclamp_cycles=9, sequence_errors=0, ready_at_end=1, rx_at_release_mv=0.022379, recovery_us=0.10805
system_variant slow_cold tx_start=1.6261e-06: gate_during_burst_v=0.013515, junction_forward_v=0.10987, closing_after_burst_ns=79.405, return_cycles=23.91, release_unclamp_cycles=8.99, sequence_errors=0, ready_at_end=1, rx_at_release_mv=-0.025114, recovery_us=0.10804
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.system_variant/spec
```

