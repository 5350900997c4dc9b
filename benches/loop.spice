ARETA preamplifier loop gain by Tian's method, 20 dB code and reset
.include $ROOT/benches/include/adc_load.spice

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
rsw_on high_src sw_on 50
rrtz low_src rtz 50
rclamp low_src clamp 50
xls_sw sw_on sw_g vdd vdd5 0 level_shifter
xls_rtz rtz rtz_g vdd vdd5 0 level_shifter
xsw tx rx sw_g rtz_g clamp vdd5 0 tr_switch
ctransducer tx 0 2.5n

* RESET LOOP AT 32 DB (G = 00), PAIR OPEN AND RX CLAMPED AS IN TRANSMIT
rbias_en_r high_src bias_en_r 50
rfast_r low_src fast_r 50
rpd_r low_src pd_r 50
rrst_r high_src rst_r 50
rg0_r low_src g0_r 50
rg1_r low_src g1_r 50
xbias_r bias_en_r fast_r nbias_r pbias_r ncas_r pcas_r vcm_r vdd 0 beta_bias
xrstb_r rst_r 0 0 vdd vdd rstb_r sky130_fd_sc_hd__inv_4
xota_r vcm_r inn_r ota_out_r nbias_r pbias_r ncas_r pcas_r pd_r vdd 0 ota
xbuf_r ota_out_r buf_out_r nbias_r pd_r vdd 0 buf_fb_r buf_fb_r fvf_buffer
xadc_r buf_out_r 0 adc_load
vprobe_r ota_out_r fb_r dc 0 ac 0
iprobe_r 0 ota_out_r dc 0 ac 0
xcap_r rx_r inn_r fb_r g0_r g1_r vdd 0 cap_bank
xrst_r inn_r fb_r rst_r rstb_r vdd 0 reset_pr
rsw_on_r low_src sw_on_r 50
rrtz_r high_src rtz_r 50
rclamp_r high_src clamp_r 50
xls_sw_r sw_on_r sw_g_r vdd vdd5 0 level_shifter
xls_rtz_r rtz_r rtz_g_r vdd vdd5 0 level_shifter
xsw_r tx_r rx_r sw_g_r rtz_g_r clamp_r vdd5 0 tr_switch
ctransducer_r tx_r 0 2.5n

.control
set num_threads=1
save v(ota_out) i(vprobe) v(ota_out_r) i(vprobe_r)

* voltage injection, then current injection
alter vprobe ac = 1
alter vprobe_r ac = 1
ac dec 40 1k 10g
alter vprobe ac = 0
alter vprobe_r ac = 0
alter iprobe ac = 1
alter iprobe_r ac = 1
ac dec 40 1k 10g

* return ratio, T = -1/(1 - 1/D)
let d = 2*(ac1.i(vprobe)*ac2.v(ota_out) - ac1.v(ota_out)*ac2.i(vprobe)) + ac1.v(ota_out) + ac2.i(vprobe)
let t = -1/(1 - 1/d)
let t_db = db(t)
let t_deg = 180/pi*cph(t)
let d_r = 2*(ac1.i(vprobe_r)*ac2.v(ota_out_r) - ac1.v(ota_out_r)*ac2.i(vprobe_r)) + ac1.v(ota_out_r) + ac2.i(vprobe_r)
let t_r = -1/(1 - 1/d_r)
let t_r_db = db(t_r)
let t_r_deg = 180/pi*cph(t_r)

meas ac loop_ugf when t_db=0 fall=1
meas ac loop_phase find t_deg when t_db=0 fall=1
meas ac loop_gain_10k find t_db at=10k
meas ac reset_ugf when t_r_db=0 fall=1
meas ac reset_phase find t_r_deg when t_r_db=0 fall=1
meas ac reset_gain_10k find t_r_db at=10k

let phase_margin_deg = 180 + loop_phase
let reset_phase_margin_deg = 180 + reset_phase
let loop_ugf_mhz = loop_ugf/1e6
let reset_ugf_mhz = reset_ugf/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "reset_phase_margin_deg = $&reset_phase_margin_deg"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "reset_ugf_mhz = $&reset_ugf_mhz"
echo "loop_gain_10k_db = $&loop_gain_10k"
echo "reset_loop_gain_10k_db = $&reset_gain_10k"
.endc
.end
