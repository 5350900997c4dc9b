ARETA gain code changed from 32 to 20 dB while listening, then a transmit and a 10 MHz echo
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
* Both code bits change together 0.3 ns after a rising clock edge, while listening, 0.4 us after
* the reset opens at about 1.1 us, so that the 200 ns before the change hold no part of the reset's
* step. The transmit is a TX_EN pulse with the pulser left high impedance: the burst's own recovery
* is the whole-circuit bench's.
vpd pd_src 0 pwl(0 {vdd} 112.5n {vdd} 113.5n 0)
rpd pd_src pd 50
vg1 g1_src 0 pwl(0 0 1500.3n 0 1501.3n {vdd})
rg1 g1_src g1 50
vg0 g0_src 0 pwl(0 0 1500.3n 0 1501.3n {vdd})
rg0 g0_src g0 50
vtx_en tx_en_src 0 pwl(0 0 1912.5n 0 1913.5n {vdd} 2212.5n {vdd} 2213.5n 0)
rtx_en tx_en_src tx_en 50

* TRANSDUCER AND ECHO
* fitted over five periods, from 0.2 us after the echo starts to the end of the run; seven periods
* to 4 us gave the same gain within 0.0005 dB
xtransducer tx echo transducer
vecho echo 0 sin(0 6m 10meg 3.4u)

* DEVICE UNDER TEST AND ADC
xdut tx out clk pd tx_en g1 g0 ready vdd vdd5 0 areta
xadc out clk clkb vdd 0 adc_sampler

* step capped at 1 ns with trtol=1, as in the whole-circuit bench
.tran 1n 4.1u 0 1n
.control
set num_threads=1
option interp
set wr_singlescale
set wr_vecnames
* as in the whole-circuit bench
option gmin=1e-12 abstol=1e-10 trtol=1 vntol=1e-5 klu
run
rusage traniter tranpoints rejected time
wrdata gain_change.txt v(out) v(xadc.hold) v(tx) v(clk) v(pd) v(tx_en) v(g0) v(g1) xdut.gl0 xdut.gl1 xdut.rst v(vdd) v(vdd5)
.endc
.end
