ARETA input-referred noise from 0.5 to 15 MHz at 32 dB
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/areta.spice
.include $ROOT/benches/include/adc_load.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* CONTROLS, held in the listening state at the 32 dB code
vhigh high_src 0 {vdd}
vlow low_src 0 0
rsw_on high_src sw_on 50
rrtz low_src rtz 50
rclamp low_src clamp 50
rrst low_src rst 50
rbias_en high_src bias_en 50
rfast low_src fast 50
rg1 low_src g1 50
rg0 low_src g0 50
xls_sw sw_on sw_g vdd vdd5 0 level_shifter
xls_rtz rtz rtz_g vdd vdd5 0 level_shifter

* TRANSDUCER
* Butterworth-Van Dyke model in series with the source, so the motional loss makes its noise
vsig sig 0 dc 0 ac 1
cstatic tx sig 2.5n
rmotional tx arm_l 8.5
lmotional arm_l arm_c 0.34u
cmotional arm_c sig 0.75n

xrx tx out sw_g rtz_g clamp rst bias_en fast g0 g1 vdd vdd5 0 receive_path
xadc out 0 adc_load

* SWITCH RESISTANCE PROBE
* A second switch, closed, carries 1 mA so its on-resistance sets the switch noise estimate.
xsw_probe probe_tx 0 sw_g rtz_g low_src vdd5 0 tr_switch
iprobe 0 probe_tx 1m

.control
set num_threads=1
op
let switch_ohm = v(probe_tx) / 1m
echo "switch_ohm = $&switch_ohm"
noise v(out) vsig dec 40 0.5meg 15meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt inoise_spectrum onoise_spectrum
setplot noise2
print all > noise_totals.txt
.endc
.end
