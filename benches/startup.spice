ARETA bias start-up from bias_en after a slow supply ramp
.include $ROOT/spice/preamp.spice
.include $ROOT/benches/include/adc_load.spice

* SUPPLY RAMP, THEN BIAS_EN AND FAST
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_src 0 pwl(0 0 11u 0 11.001u {vdd})
vfast fast_src 0 pwl(0 0 11u 0 11.001u {vdd} 11.3u {vdd} 11.301u 0)
ren en_src bias_en 50
rfast fast_src fast 50

* RESET STATE OF THE SEQUENCER
rrst vdd rst 50
rclamp rx 0 30
rg0 g0 0 50
rg1 g1 0 50

* BIAS WITH ITS LOADS
xbias bias_en fast nbias pbias ncas pcas vcm vdd 0 beta_bias
xpd bias_en 0 0 vdd vdd pd sky130_fd_sc_hd__inv_2
xpre rx ota_out g0 g1 rst pd nbias pbias ncas pcas vcm vdd 0 preamp
xbuf ota_out out nbias pd vdd 0 fb fb fvf_buffer
xadc out 0 adc_load

.control
set num_threads=1
save v(xbias.rs) v(vcm) v(xbias.vsrc) i(vdd) @r.xbias.xrs.rbody[i]
tran 0.5n 14u 0 5n

* reference current read as the voltage across the core resistor
let ref = v(xbias.rs)
let ref_final = ref[length(ref)-1]
let ref_error = abs(ref - ref_final)/ref_final
meas tran last_out when ref_error=0.02 cross=last
let settle_us = (last_out - 11u)*1e6
echo "settle_us = $&settle_us"

* reference current at the end, through the core resistor's body
* The kit's resistor counts its current from its head to its end, against the core's flow.
let core_current = -@r.xbias.xrs.rbody[i]
let ref_ua = core_current[length(core_current)-1]*1e6
echo "ref_ua = $&ref_ua"

* vcm when fast falls, against the source it is held to
* Read 50 ns after the edge, so the bypass switch's own charge is included.
meas tran vcm_at_fall find v(vcm) at=11.35u
let vsrc = v(xbias.vsrc)
let vcm_final = vsrc[length(vsrc)-1]
let vcm_settle_mv = (vcm_at_fall - vcm_final)*1e3
echo "vcm_settle_mv = $&vcm_settle_mv"
echo "vcm_v = $&vcm_final"

* supply current before bias_en and at the end
meas tran idd_off find i(vdd) at=10.9u
meas tran idd_on find i(vdd) at=14u
let powerdown_ua = -idd_off*1e6
let active_ma = -idd_on*1e3
echo "powerdown_ua = $&powerdown_ua"
echo "active_ma = $&active_ma"
.endc
.end
