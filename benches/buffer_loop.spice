ARETA buffer local loop by Tian's method, driven by the listening preamplifier at 32 and 20 dB
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/include/adc_load.spice

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}
vhigh high_src 0 {vdd}
vlow low_src 0 0

* 32 DB CODE (G = 00)
rbias_en_a high_src bias_en_a 50
rfast_a low_src fast_a 50
rrst_a low_src rst_a 50
rg0_a low_src g0_a 50
rg1_a low_src g1_a 50
rsw_on_a high_src sw_on_a 50
rrtz_a low_src rtz_a 50
rclamp_a low_src clamp_a 50
xls_sw_a sw_on_a sw_g_a vdd vdd5 0 level_shifter
xls_rtz_a rtz_a rtz_g_a vdd vdd5 0 level_shifter
vsig_a sig_a 0 dc 0 ac 0
csig_a sig_a tx_a 2.5n
xsw_a tx_a rx_a sw_g_a rtz_g_a clamp_a vdd5 0 tr_switch
xbias_a bias_en_a fast_a nbias_a pbias_a ncas_a pcas_a vcm_a vdd 0 beta_bias
xpd_a bias_en_a 0 0 vdd vdd pd_a sky130_fd_sc_hd__inv_2
xpre_a rx_a ota_out_a g0_a g1_a rst_a pd_a nbias_a pbias_a ncas_a pcas_a vcm_a vdd 0 preamp
vbuffer_a vdd_buffer_a 0 {vdd}
xbuf_a ota_out_a out_a nbias_a pd_a vdd_buffer_a 0 fb_drive_a fb_gate_a fvf_buffer
xadc_a out_a 0 adc_load
vprobe_a fb_gate_a fb_drive_a dc 0 ac 0
iprobe_a 0 fb_gate_a dc 0 ac 0

* 20 DB CODE (G = 11)
rbias_en_b high_src bias_en_b 50
rfast_b low_src fast_b 50
rrst_b low_src rst_b 50
rg0_b high_src g0_b 50
rg1_b high_src g1_b 50
rsw_on_b high_src sw_on_b 50
rrtz_b low_src rtz_b 50
rclamp_b low_src clamp_b 50
xls_sw_b sw_on_b sw_g_b vdd vdd5 0 level_shifter
xls_rtz_b rtz_b rtz_g_b vdd vdd5 0 level_shifter
vsig_b sig_b 0 dc 0 ac 0
csig_b sig_b tx_b 2.5n
xsw_b tx_b rx_b sw_g_b rtz_g_b clamp_b vdd5 0 tr_switch
xbias_b bias_en_b fast_b nbias_b pbias_b ncas_b pcas_b vcm_b vdd 0 beta_bias
xpd_b bias_en_b 0 0 vdd vdd pd_b sky130_fd_sc_hd__inv_2
xpre_b rx_b ota_out_b g0_b g1_b rst_b pd_b nbias_b pbias_b ncas_b pcas_b vcm_b vdd 0 preamp
vbuffer_b vdd_buffer_b 0 {vdd}
xbuf_b ota_out_b out_b nbias_b pd_b vdd_buffer_b 0 fb_drive_b fb_gate_b fvf_buffer
xadc_b out_b 0 adc_load
vprobe_b fb_gate_b fb_drive_b dc 0 ac 0
iprobe_b 0 fb_gate_b dc 0 ac 0

.control
set num_threads=1
save v(ota_out_a) v(out_a) v(fb_gate_a) i(vprobe_a) i(vbuffer_a)
save v(ota_out_b) v(out_b) v(fb_gate_b) i(vprobe_b) i(vbuffer_b)
save v(vcm_a) v(vcm_b) v(xpre_a.inn) v(xpre_b.inn)

* LISTENING OPERATING POINT
op
let ota_out_32db_v = v(ota_out_a)
let ota_out_20db_v = v(ota_out_b)
let inn_32db_v = v(xpre_a.inn)
let vcm_32db_v = v(vcm_a)
let out_32db_v = v(out_a)
let out_20db_v = v(out_b)
let buffer_current_ma = -i(vbuffer_a)*1e3
echo "ota_out_32db_v = $&ota_out_32db_v"
echo "ota_out_20db_v = $&ota_out_20db_v"
echo "inn_32db_v = $&inn_32db_v"
echo "vcm_32db_v = $&vcm_32db_v"
echo "out_32db_v = $&out_32db_v"
echo "out_20db_v = $&out_20db_v"
echo "buffer_current_ma = $&buffer_current_ma"

* VOLTAGE INJECTION, THEN CURRENT INJECTION
alter vprobe_a ac = 1
alter vprobe_b ac = 1
ac dec 40 1e4 1e10
alter vprobe_a ac = 0
alter vprobe_b ac = 0
alter iprobe_a ac = 1
alter iprobe_b ac = 1
ac dec 40 1e4 1e10

* RETURN RATIO, T = -1/(1 - 1/D)
let d_a = 2*(ac1.i(vprobe_a)*ac2.v(fb_gate_a) - ac1.v(fb_gate_a)*ac2.i(vprobe_a)) + ac1.v(fb_gate_a) + ac2.i(vprobe_a)
let t_a = -1/(1 - 1/d_a)
let t_a_mag = abs(t_a)
let t_a_deg = 180/pi*cph(t_a)
let d_b = 2*(ac1.i(vprobe_b)*ac2.v(fb_gate_b) - ac1.v(fb_gate_b)*ac2.i(vprobe_b)) + ac1.v(fb_gate_b) + ac2.i(vprobe_b)
let t_b = -1/(1 - 1/d_b)
let t_b_mag = abs(t_b)
let t_b_deg = 180/pi*cph(t_b)

meas ac ugf_a when t_a_mag=1 fall=1
meas ac phase_a find t_a_deg when t_a_mag=1 fall=1
meas ac loop_gain_low_a find t_a_mag at=1e4
meas ac ugf_b when t_b_mag=1 fall=1
meas ac phase_b find t_b_deg when t_b_mag=1 fall=1
meas ac loop_gain_low_b find t_b_mag at=1e4

let phase_margin_32db_deg = 180 + phase_a
let phase_margin_20db_deg = 180 + phase_b
let crossover_32db_mhz = ugf_a/1e6
let crossover_20db_mhz = ugf_b/1e6
echo "phase_margin_32db_deg = $&phase_margin_32db_deg"
echo "crossover_32db_mhz = $&crossover_32db_mhz"
echo "loop_gain_low_32db = $&loop_gain_low_a"
echo "phase_margin_20db_deg = $&phase_margin_20db_deg"
echo "crossover_20db_mhz = $&crossover_20db_mhz"
echo "loop_gain_low_20db = $&loop_gain_low_b"

* worse of the two codes
let phase_margin_deg = phase_margin_32db_deg
if phase_margin_20db_deg < phase_margin_32db_deg
  let phase_margin_deg = phase_margin_20db_deg
end
echo "phase_margin_deg = $&phase_margin_deg"

* BUFFER GAIN, loop closed, from the transducer source at the 32 dB code
alter iprobe_a ac = 0
alter iprobe_b ac = 0
alter vsig_a ac = 1
ac lin 1 5e6 5e6
let buffer_gain = abs(v(out_a)/v(ota_out_a))
echo "buffer_gain = $&buffer_gain"
.endc

.end
