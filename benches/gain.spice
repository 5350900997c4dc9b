ARETA gain at 5 MHz and 0.3 Vpp output for each gain code
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/areta.spice
.include $ROOT/benches/include/adc_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* CONTROLS, held in the listening state
vhigh high_src 0 {vdd}
vlow low_src 0 0
rsw_on high_src sw_on 50
rrtz low_src rtz 50
rclamp low_src clamp 50
rrst low_src rst 50
rbias_en high_src bias_en 50
rfast low_src fast 50
vg1 g1_src 0 0
rg1 g1_src g1 50
vg0 g0_src 0 0
rg0 g0_src g0 50
xls_sw sw_on sw_g vdd vdd5 0 level_shifter
xls_rtz rtz rtz_g vdd vdd5 0 level_shifter

* SOURCE IN SERIES WITH THE TRANSDUCER CAPACITANCE
vsig sig 0 sin(0 {amplitude} 5meg 0)
rsig sig sig_r 8.5
csig sig_r tx 2.5n

xrx tx out sw_g rtz_g clamp rst bias_en fast g0 g1 vdd vdd5 0 receive_path
xadc out 0 adc_load

.param amplitude = 3.77m
.options interp
.control
set num_threads=1

op
let logic = v(vdd)
set logic = "$&logic"

* closed-loop gain, one run per code, input sized for 0.3 Vpp out
set wr_singlescale
set wr_vecnames
tran 1n 3u
rusage traniter tranpoints rejected time
wrdata gain_32db.txt v(out) v(tx) v(xrx.ota_out)

alterparam amplitude = 7.52m
reset
alter vg0 dc = $logic
tran 1n 3u
rusage traniter tranpoints rejected time
wrdata gain_26db.txt v(out) v(tx) v(xrx.ota_out)

alterparam amplitude = 15m
reset
alter vg0 dc = $logic
alter vg1 dc = $logic
tran 1n 3u
rusage traniter tranpoints rejected time
wrdata gain_20db.txt v(out) v(tx) v(xrx.ota_out)
.endc
.end
