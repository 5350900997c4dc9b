ARETA drawn preamplifier core, loop gain by Tian's method at the 20 dB code
.include $ROOT/benches/include/adc_load.spice

* The blocks that stay schematics are included here. Listed as cells with no layout, they would
* keep the row on the schematic for good.
.include $ROOT/build/xschem/beta_bias.spice
.include $ROOT/build/xschem/fvf_buffer.spice
.include $ROOT/build/xschem/level_shifter.spice
.include $ROOT/build/xschem/tr_switch.spice

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
vhigh high_src 0 {vdd}
vlow low_src 0 0

* LISTENING LOOP AT 20 DB (G = 11)
rbias_en high_src bias_en 50
rfast low_src fast 50
rpd low_src pd 50
rrst low_src rst 50
rg0 high_src g0 50
rg1 high_src g1 50
xbias bias_en fast nbias pbias ncas pcas vcm vdd 0 beta_bias
xrstb rst 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_4
xota vcm inn ota_out nbias pbias ncas pcas pd vdd 0 ota
xbuf ota_out buf_out nbias pd vdd 0 buf_fb buf_fb fvf_buffer
xadc buf_out 0 adc_load
vprobe ota_out fb dc 0 ac 0
iprobe 0 ota_out dc 0 ac 0
xcap rx inn fb g0 g1 vdd 0 cap_bank
xrst inn fb rst rstb vdd 0 reset_pr

* T/R SWITCH CLOSED, TRANSDUCER STATIC CAPACITANCE
rsw_on high_src sw_on 50
rrtz low_src rtz 50
rclamp low_src clamp 50
xls_sw sw_on sw_g vdd vdd5 0 level_shifter
xls_rtz rtz rtz_g vdd vdd5 0 level_shifter
xsw tx rx sw_g rtz_g clamp vdd5 0 tr_switch
ctransducer tx 0 2.5n

.control
set num_threads=1
save v(ota_out) i(vprobe)

* operating point
op
let ota_out_v = v(ota_out)
echo "ota_out_v = $&ota_out_v"

* voltage injection, then current injection
alter vprobe ac = 1
ac dec 40 1k 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 10g

* return ratio, T = -1/(1 - 1/D)
let d = 2*(ac1.i(vprobe)*ac2.v(ota_out) - ac1.v(ota_out)*ac2.i(vprobe)) + ac1.v(ota_out) + ac2.i(vprobe)
let t = -1/(1 - 1/d)
let t_db = db(t)
let t_deg = 180/pi*cph(t)

meas ac loop_ugf when t_db=0 fall=1
meas ac loop_phase find t_deg when t_db=0 fall=1
meas ac loop_gain_10k find t_db at=10k

let phase_margin_deg = 180 + loop_phase
let loop_ugf_mhz = loop_ugf/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "loop_gain_10k_db = $&loop_gain_10k"
.endc
.end
