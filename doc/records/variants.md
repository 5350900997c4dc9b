# Whole-circuit variants

Written by `make variants` through scripts/record.py, do not edit. TX_EN in SETTLE at tt; PD raised 5 ns before and 5 ns after TX_EN falls at slow_cold; a 5 ns PD pulse 10 ns after TX_EN falls at slow_cold; TX_EN falling 0.1 ns before, at and 0.1 ns after a rising clock edge at slow_cold; a 60 mV echo source for 1 us at 32 dB at tt (overload).

`signoff sim sweeps/sweeps.toml system_variant --corner tt --samples 0 --at tx_start=8.625e-7`: passed

```
system_variant tt tx_start=8.625e-07: gate_during_burst_v=0.018732, junction_forward_v=0.15038, closing_after_burst_ns=68.102, return_cycles=23.86, release_unclamp_cycles=9, sequence_errors=0, ready_at_end=1, rx_at_release_mv=0.17242, out_spread_mv=0.55521
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.system_variant/spec
```

`signoff sim sweeps/sweeps.toml system_variant --corner slow_cold --samples 0 -j 3 --at pd_rise=2.3575e-6,2.3675e-6`: passed

```
system_variant slow_cold pd_rise=2.3575e-06: gate_during_burst_v=0.016645, junction_forward_v=0.19393, pd_after_tx_en_fall_ns=-3.9999, off_at_end=1, supply_end_ua=1.0545
system_variant slow_cold pd_rise=2.3675e-06: gate_during_burst_v=0.016645, junction_forward_v=0.19159, pd_after_tx_en_fall_ns=6.0001, off_at_end=1, supply_end_ua=0.63171
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.system_variant/spec
```

`signoff sim sweeps/sweeps.toml system_variant --corner slow_cold --samples 0 --at pd_rise=2.3715e-6 --at pd_width=5e-9`: passed

```
system_variant slow_cold pd_rise=2.3715e-06 pd_width=5e-09: gate_during_burst_v=0.016645, junction_forward_v=0.18945, pd_after_tx_en_fall_ns=10, pd_pulse_ns=4.9999, closing_after_burst_ns=16.236, rtz_after_closing_cycles=26.97, bias_cycles=24, settle_unclamp_cycles=13, ready_at_end=1, rx_at_release_mv=0.066659, recovery_us=1.0098, offset_1p5us_mv=-0.13562
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.system_variant/spec
```

`signoff sim sweeps/sweeps.toml system_variant --corner slow_cold --samples 0 -j 3 --at tx_start=1.6259e-6,1.626e-6,1.6261e-6`: passed

```
system_variant slow_cold tx_start=1.6259e-06: gate_during_burst_v=0.016172, junction_forward_v=0.15315, closing_after_burst_ns=56.56, return_cycles=23.82, release_unclamp_cycles=9, sequence_errors=0, ready_at_end=1, rx_at_release_mv=0.0072066, recovery_us=0.831
system_variant slow_cold tx_start=1.626e-06: gate_during_burst_v=0.016271, junction_forward_v=0.10904, closing_after_burst_ns=81.79, return_cycles=23.81, release_unclamp_cycles=9, sequence_errors=0, ready_at_end=1, rx_at_release_mv=0.016299, recovery_us=0.83071
system_variant slow_cold tx_start=1.6261e-06: gate_during_burst_v=0.016383, junction_forward_v=0.10911, closing_after_burst_ns=81.737, return_cycles=23.81, release_unclamp_cycles=9, sequence_errors=0, ready_at_end=1, rx_at_release_mv=0.036372, recovery_us=0.83071
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.system_variant/spec
```

`signoff sim sweeps/sweeps.toml overload --corner tt --samples 0`: passed

```
overload tt: echo_source_mv=60, echo_duration_us=0.996, ota_out_min_v=0.069197, ota_out_max_v=1.6361, summing_node_mv=13.143, recovery_20mv_us=0.34, baseline_mv=-6.5325, baseline_end_mv=-6.0601, tx_baseline_mv=0.022168
Not a sign-off. Schematic of level_shifter, tr_switch, beta_bias, sky130_fd_sc_hd__inv_2, fvf_buffer and 1 more; runs in build/signoff/sweeps.sim.overload/spec
```

