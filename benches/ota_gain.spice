ARETA OTA open-loop DC gain at the closed-loop operating point, into the buffer and the ADC load
.include $ROOT/benches/include/adc_load.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
vlow low_src 0 0
xbias high_src low_src nbias pbias ncas pcas vcm vdd 0 beta_bias
xpd high_src 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2

* OPEN-LOOP OTA, inverting input swept around the balance point
vsweep sweep 0 0.9
rsweep sweep inn 50
xota vcm inn out nbias pbias ncas pcas pd vdd 0 ota
xbuf out out_buf nbias pd vdd 0 fb fb fvf_buffer
xadc out_buf 0 adc_load

.control
set num_threads=1

* gain at the operating point the closed loop sets, where the output sits at vcm
op
let low_end = v(vcm) - 5m
let high_end = v(vcm) + 5m
let vcm_level = v(vcm)
set low_end = "$&low_end"
set high_end = "$&high_end"
set vcm_level = "$&vcm_level"
dc vsweep $low_end $high_end 10u
rusage totiter time
let slope = abs(deriv(v(out)))
meas dc balance when v(out) = $vcm_level
meas dc gain_at_balance find slope at = balance
let ota_dc_gain_db = db(gain_at_balance)
let ota_peak_gain_db = db(vecmax(slope))
echo "ota_dc_gain_db = $&ota_dc_gain_db"
echo "ota_peak_gain_db = $&ota_peak_gain_db"
.endc
.end
