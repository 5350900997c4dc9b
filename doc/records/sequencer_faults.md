# Sequencer faults

Written by `make sequencer_faults` through scripts/record.py, do not edit. Each deliberate test bug is planted in a copy of the project, whose sequencer netlist is remade and run through the sequencer bench (RTL and gate netlist in Icarus). A run passes when the bench reports failures, so the bug is caught. Only the first ten failure lines of each log are kept.

`sh scripts/sequencer_fault.sh tests/faults/request_stages_kept.patch`: passed

```
patching file rtl/sequencer.sv
== rtl
wake-up: the reset opens 994.0 ns (39.76 cycles) after PD release
FAIL 1 at 51778.500 ns, case "G changed at the last RETURN edge": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no UNCLAMP after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    rtz opened 27.00 cycles after the pair closed
    rtz opened 38.00 cycles after the pair closed
    rtz opened 50.00 cycles after the pair closed
    rtz opened 26.48 cycles after the pair closed
    rtz opened 26.23 cycles after the pair closed
    rtz opened 26.99 cycles after the pair closed
    rtz opened 26.75 cycles after the pair closed
    rtz opened 26.38 cycles after the pair closed
    rtz opened 25.88 cycles after the pair closed
    rtz opened 25.38 cycles after the pair closed
FAIL 2 at 194878.500 ns, case "burst in power-down, PD released 2.0 cycles before TX_EN falls, 3.0 ns after an edge": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
    rtz opened 24.00 cycles after the pair closed
    rtz opened 25.70 cycles after the pair closed
    rtz opened 25.20 cycles after the pair closed
FAIL 3 at 207678.500 ns, case "burst in power-down, PD released 1.5 cycles before TX_EN falls, 20.0 ns after an edge": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
    rtz opened 24.00 cycles after the pair closed
FAIL 4 at 217978.500 ns, case "burst in power-down, PD released 2.0 cycles before TX_EN falls, 20.0 ns after an edge": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
    rtz opened 24.00 cycles after the pair closed
FAIL 5 at 237353.500 ns, case "0.3 ns TX_EN pulse in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
FAIL 6 at 247628.500 ns, case "0.3 ns TX_EN pulse across an edge in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
FAIL 7 at 257928.500 ns, case "2.0 ns TX_EN pulse in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
FAIL 8 at 268203.500 ns, case "2.0 ns TX_EN pulse across an edge in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
FAIL 9 at 278503.500 ns, case "10.0 ns TX_EN pulse in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
FAIL 10 at 288778.500 ns, case "10.0 ns TX_EN pulse across an edge in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
random changes within 0.1 ns of a clock edge: 2799
random TX_EN rises by state: OFF 332, BIAS 91, SETTLE 25, UNCLAMP 3, LISTEN 273, TRANSMIT 289, RETURN 186, RELEASE 35
output comparisons: 48728, override checks: 1350 (58 with the clock stopped)
shortest rtz after a closing: 24.00 cycles
property "sw_on low within 1 ns of TX_EN rising": 1392 checks, 0 failures
property "pair closes only with rtz, clamp and rst high": 1206 checks, 0 failures
property "rtz opens at least RETURN's count after the pair closes": 485 checks, 0 failures
property "clamp opens at least RELEASE's count after rtz": 449 checks, 0 failures
property "rst opens at least one cycle after the clamp": 437 checks, 0 failures
property "g changes only with rst high": 955 checks, 0 failures
property "clock-gate enables rise only just after a clock edge": 1371 checks, 0 failures
== gate
wake-up: the reset opens 994.1 ns (39.76 cycles) after PD release
    no deposit into the gate netlist; its start is unknown at time zero
FAIL 1 at 33580.500 ns, case "G changed at the last RETURN edge": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=01
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=01
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no UNCLAMP after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    rtz opened 27.00 cycles after the pair closed
    rtz opened 38.00 cycles after the pair closed
    rtz opened 50.00 cycles after the pair closed
    rtz opened 26.48 cycles after the pair closed
    rtz opened 26.23 cycles after the pair closed
    rtz opened 26.99 cycles after the pair closed
    rtz opened 26.74 cycles after the pair closed
    rtz opened 26.38 cycles after the pair closed
    rtz opened 25.88 cycles after the pair closed
    rtz opened 25.38 cycles after the pair closed
FAIL 2 at 176680.500 ns, case "burst in power-down, PD released 2.0 cycles before TX_EN falls, 3.0 ns after an edge": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
    rtz opened 24.00 cycles after the pair closed
    rtz opened 25.70 cycles after the pair closed
    rtz opened 25.20 cycles after the pair closed
FAIL 3 at 189480.500 ns, case "burst in power-down, PD released 1.5 cycles before TX_EN falls, 20.0 ns after an edge": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
    rtz opened 24.00 cycles after the pair closed
FAIL 4 at 199780.500 ns, case "burst in power-down, PD released 2.0 cycles before TX_EN falls, 20.0 ns after an edge": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
    rtz opened 24.00 cycles after the pair closed
FAIL 5 at 219355.500 ns, case "0.3 ns TX_EN pulse in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
FAIL 6 at 229630.500 ns, case "0.3 ns TX_EN pulse across an edge in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
FAIL 7 at 239930.500 ns, case "2.0 ns TX_EN pulse in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
FAIL 8 at 250205.500 ns, case "2.0 ns TX_EN pulse across an edge in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
FAIL 9 at 260505.500 ns, case "10.0 ns TX_EN pulse in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
FAIL 10 at 270780.500 ns, case "10.0 ns TX_EN pulse across an edge in BIAS": outputs bias_en=1 fast=1 sw_on=0 rtz=1 clamp=1 rst=1 ready=0 g=00
    the model allows RETURN   bias_en=1 fast=1 sw_on=1 rtz=1 clamp=1 rst=1 ready=0 g=00
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no TRANSMIT after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RETURN after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no RELEASE after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
    (no LISTEN after the failure above)
random changes within 0.1 ns of a clock edge: 2799
random TX_EN rises by state: OFF 332, BIAS 93, SETTLE 25, UNCLAMP 3, LISTEN 273, TRANSMIT 289, RETURN 184, RELEASE 35
output comparisons: 48314, override checks: 1342 (50 with the clock stopped)
shortest rtz after a closing: 24.00 cycles
property "sw_on low within 1 ns of TX_EN rising": 1392 checks, 0 failures
property "pair closes only with rtz, clamp and rst high": 1193 checks, 0 failures
property "rtz opens at least RETURN's count after the pair closes": 477 checks, 0 failures
property "clamp opens at least RELEASE's count after rtz": 433 checks, 0 failures
property "rst opens at least one cycle after the clamp": 421 checks, 0 failures
property "g changes only with rst high": 882 checks, 0 failures
property "clock-gate enables rise only just after a clock edge": 1337 checks, 0 failures
== reset
outputs sampled: 190
unknown at 517.500 ns (PD low since the ramp): bias_en=x fast=x sw_on=x rtz=x clamp=x rst=x ready=x g=xx
PD low during the ramp: 9 of 9 outputs unknown in 100 clock cycles after it
PD low during the ramp: 0 of 9 outputs unknown after a PD pulse
failures on the RTL: 153, on the gate netlist: 148
failures = 301
unknown_outputs = 0
(281 more failure lines left out)
caught: 301 failures with request_stages_kept.patch planted
```

`sh scripts/sequencer_fault.sh tests/faults/gate_enable_raw_request.patch`: passed

```
patching file rtl/sequencer.sv
== rtl
wake-up: the reset opens 994.0 ns (39.76 cycles) after PD release
FAIL 1 at 26481.900 ns, case "TX_EN in LISTEN": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.400 ns after the last clock edge
FAIL 2 at 27605.600 ns, case "TX_EN in TRANSMIT": clock-gate enables rise only just after a clock edge: clock_gate enable rose 4.100 ns after the last clock edge
FAIL 3 at 28907.600 ns, case "TX_EN in RETURN": clock-gate enables rise only just after a clock edge: clock_gate enable rose 6.100 ns after the last clock edge
FAIL 4 at 30332.600 ns, case "TX_EN in RELEASE": clock-gate enables rise only just after a clock edge: clock_gate enable rose 6.100 ns after the last clock edge
FAIL 5 at 36031.600 ns, case "G changed in OFF": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 6 at 38281.600 ns, case "G changed in BIAS": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 7 at 40531.600 ns, case "G changed in SETTLE": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 8 at 42781.600 ns, case "G changed in UNCLAMP": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 9 at 44006.600 ns, case "G changed in LISTEN": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 10 at 45055.600 ns, case "G changed in TRANSMIT": clock-gate enables rise only just after a clock edge: clock_gate enable rose 4.100 ns after the last clock edge
    rtz opened 27.00 cycles after the pair closed
    rtz opened 38.00 cycles after the pair closed
    rtz opened 50.00 cycles after the pair closed
    rtz opened 26.48 cycles after the pair closed
    rtz opened 26.23 cycles after the pair closed
    rtz opened 26.99 cycles after the pair closed
    rtz opened 26.75 cycles after the pair closed
    rtz opened 26.38 cycles after the pair closed
    rtz opened 25.88 cycles after the pair closed
    rtz opened 25.38 cycles after the pair closed
    rtz opened 24.00 cycles after the pair closed
    rtz opened 25.70 cycles after the pair closed
    rtz opened 25.20 cycles after the pair closed
    rtz opened 24.00 cycles after the pair closed
    rtz opened 24.00 cycles after the pair closed
random changes within 0.1 ns of a clock edge: 2799
random TX_EN rises by state: OFF 332, BIAS 91, SETTLE 25, UNCLAMP 3, LISTEN 273, TRANSMIT 288, RETURN 187, RELEASE 35
output comparisons: 65378, override checks: 1350 (58 with the clock stopped)
shortest rtz after a closing: 24.00 cycles
property "sw_on low within 1 ns of TX_EN rising": 1392 checks, 0 failures
property "pair closes only with rtz, clamp and rst high": 962 checks, 0 failures
property "rtz opens at least RETURN's count after the pair closes": 475 checks, 0 failures
property "clamp opens at least RELEASE's count after rtz": 433 checks, 0 failures
property "rst opens at least one cycle after the clamp": 420 checks, 0 failures
property "g changes only with rst high": 954 checks, 0 failures
property "clock-gate enables rise only just after a clock edge": 1365 checks, 238 failures
== gate
wake-up: the reset opens 994.1 ns (39.76 cycles) after PD release
    no deposit into the gate netlist; its start is unknown at time zero
FAIL 1 at 8258.900 ns, case "TX_EN in LISTEN": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.400 ns after the last clock edge
FAIL 2 at 9382.600 ns, case "TX_EN in TRANSMIT": clock-gate enables rise only just after a clock edge: clock_gate enable rose 4.100 ns after the last clock edge
FAIL 3 at 10684.600 ns, case "TX_EN in RETURN": clock-gate enables rise only just after a clock edge: clock_gate enable rose 6.100 ns after the last clock edge
FAIL 4 at 12109.600 ns, case "TX_EN in RELEASE": clock-gate enables rise only just after a clock edge: clock_gate enable rose 6.100 ns after the last clock edge
FAIL 5 at 17833.600 ns, case "G changed in OFF": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 6 at 20083.600 ns, case "G changed in BIAS": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 7 at 22333.600 ns, case "G changed in SETTLE": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 8 at 24583.600 ns, case "G changed in UNCLAMP": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 9 at 25808.600 ns, case "G changed in LISTEN": clock-gate enables rise only just after a clock edge: clock_gate enable rose 5.100 ns after the last clock edge
FAIL 10 at 26857.600 ns, case "G changed in TRANSMIT": clock-gate enables rise only just after a clock edge: clock_gate enable rose 4.100 ns after the last clock edge
    rtz opened 27.00 cycles after the pair closed
    rtz opened 38.00 cycles after the pair closed
    rtz opened 50.00 cycles after the pair closed
    rtz opened 26.48 cycles after the pair closed
    rtz opened 26.23 cycles after the pair closed
    rtz opened 26.99 cycles after the pair closed
    rtz opened 26.74 cycles after the pair closed
    rtz opened 26.38 cycles after the pair closed
    rtz opened 25.88 cycles after the pair closed
    rtz opened 25.38 cycles after the pair closed
    rtz opened 24.00 cycles after the pair closed
    rtz opened 25.70 cycles after the pair closed
    rtz opened 25.20 cycles after the pair closed
    rtz opened 24.00 cycles after the pair closed
    rtz opened 24.00 cycles after the pair closed
random changes within 0.1 ns of a clock edge: 2799
random TX_EN rises by state: OFF 332, BIAS 93, SETTLE 25, UNCLAMP 3, LISTEN 273, TRANSMIT 288, RETURN 185, RELEASE 35
output comparisons: 64662, override checks: 1342 (50 with the clock stopped)
shortest rtz after a closing: 24.00 cycles
property "sw_on low within 1 ns of TX_EN rising": 1392 checks, 0 failures
property "pair closes only with rtz, clamp and rst high": 955 checks, 0 failures
property "rtz opens at least RETURN's count after the pair closes": 467 checks, 0 failures
property "clamp opens at least RELEASE's count after rtz": 417 checks, 0 failures
property "rst opens at least one cycle after the clamp": 404 checks, 0 failures
property "g changes only with rst high": 881 checks, 0 failures
property "clock-gate enables rise only just after a clock edge": 1331 checks, 238 failures
== reset
outputs sampled: 190
unknown at 517.500 ns (PD low since the ramp): bias_en=x fast=x sw_on=x rtz=x clamp=x rst=x ready=x g=xx
PD low during the ramp: 9 of 9 outputs unknown in 100 clock cycles after it
PD low during the ramp: 0 of 9 outputs unknown after a PD pulse
failures on the RTL: 238, on the gate netlist: 238
failures = 476
unknown_outputs = 0
(456 more failure lines left out)
caught: 476 failures with gate_enable_raw_request.patch planted
```

