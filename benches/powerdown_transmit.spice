ARETA with TX_EN raised in power-down, clock running on one macro and stopped on the other
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/areta.spice
.include $ROOT/benches/include/transducer.spice
.include $ROOT/benches/include/adc_sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* CLOCK, 40 MHz through 50 ohm, and a stopped clock held low
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
rclk clk_src clk 50
vclkb clkb_src 0 pulse({vdd} 0 0 1n 1n 11.5n 25n)
rclkb clkb_src clkb 50
vlow low_src 0 0
vhigh high_src 0 {vdd}
rclk_stop low_src clk_stop 50
rclkb_stop high_src clkb_stop 50

* CONTROLS
* PD held high. TX_EN rises four cycles before the first burst edge and falls with its last
* falling edge, and its phase is off the clock's edges.
rpd high_src pd 50
vtx_en tx_en_src 0 pwl(0 0 203.3n 0 204.3n {vdd} 952n {vdd} 953n 0)
rtx_en tx_en_src tx_en 50
rg1 low_src g1 50
rg0 low_src g0 50

* PULSERS
* Seven 0 to 5 V cycles at 10 MHz through 4 ohm, high impedance before and after
vpulse pulse_src 0 pulse(0 {vdd5} 304.3n 2n 2n 48n 100n 7)
vpulse_on pulse_on 0 pwl(0 0 254n 0 255n 1 1004n 1 1005n 0)
.model pulser_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12
rpulse_run pulse_src pulse_run 4
spulse_run pulse_run tx_run pulse_on 0 pulser_switch
rpulse_stop pulse_src pulse_stop 4
spulse_stop pulse_stop tx_stop pulse_on 0 pulser_switch

* TRANSDUCERS
xtransducer_run tx_run echo_run transducer
recho_run echo_run 0 1m
xtransducer_stop tx_stop echo_stop transducer
recho_stop echo_stop 0 1m

* DEVICES UNDER TEST AND ADCS
xrun tx_run out_run clk pd tx_en g1 g0 ready_run vdd vdd5 0 areta
xadc_run out_run clk clkb vdd 0 adc_sampler
xstop tx_stop out_stop clk_stop pd tx_en g1 g0 ready_stop vdd vdd5 0 areta
xadc_stop out_stop clk_stop clkb_stop vdd 0 adc_sampler

* step capped at 1 ns with trtol=1, as in the whole-circuit bench
.tran 1n 1.6u 0 1n
.control
set num_threads=1
option interp
set wr_singlescale
set wr_vecnames
* as in the whole-circuit bench
option gmin=1e-12 abstol=1e-10 trtol=1 vntol=1e-5 klu
run
rusage traniter tranpoints rejected time
wrdata powerdown_transmit.txt v(tx_en) v(vdd) v(vdd5) v(tx_run) xrun.xrx.rx xrun.xrx.xsw.s xrun.sw_g xrun.rtz_g v(tx_stop) xstop.xrx.rx xstop.xrx.xsw.s xstop.sw_g xstop.rtz_g
.endc
.end
