ARETA whole receive path overloaded: a 60 mV echo for 1 us at 32 dB, then the baseline
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/areta.spice
.include $ROOT/benches/include/transducer.spice
.include $ROOT/benches/include/adc_sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* CLOCK, 40 MHz through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
rclk clk_src clk 50
vclkb clkb_src 0 pulse({vdd} 0 0 1n 1n 11.5n 25n)
rclkb clkb_src clkb 50

* CONTROLS
vpd pd_src 0 pwl(0 {vdd} 112.5n {vdd} 113.5n 0)
rpd pd_src pd 50
vlow low_src 0 0
rtx_en low_src tx_en 50
rg1 low_src g1 50
rg0 low_src g0 50

* TRANSDUCER AND ECHO
* Ten whole periods from 3 us: the second source cancels the first from 4 us on.
xtransducer tx echo transducer
vecho echo echo_end sin(0 60m 10meg 3u)
vecho_end echo_end 0 sin(0 -60m 10meg 4u)

* DEVICE UNDER TEST AND ADC
xdut tx out clk pd tx_en g1 g0 ready vdd vdd5 0 areta
xadc out clk clkb vdd 0 adc_sampler

* Solver settings as in the whole-circuit bench, where they were checked against a 0.2 ns cap.
.tran 1n 6.5u 0 1n
.control
set num_threads=1
option interp
set wr_singlescale
set wr_vecnames
option gmin=1e-12 abstol=1e-10 trtol=1 vntol=1e-5 klu
run
rusage traniter tranpoints rejected time
wrdata overload.txt v(out) v(xadc.hold) v(tx) v(echo) v(clk) v(vdd) xdut.rst xdut.xrx.ota_out xdut.xrx.xpre.inn xdut.xrx.vcm
.endc
.end
