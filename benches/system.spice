ARETA whole receive path: wake-up, transmit, recovery and a 10 MHz echo at 32 dB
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
* PD and TX_EN change on falling clock edges, half a cycle from the sampling edge
vpd pd_src 0 pwl(0 {vdd} 112.5n {vdd} 113.5n 0)
rpd pd_src pd 50
vtx_en tx_en_src 0 pwl(0 0 5387.5n 0 5388.5n {vdd} 6162.5n {vdd} 6163.5n 0)
rtx_en tx_en_src tx_en 50
vg1 g1_src 0 0
rg1 g1_src g1 50
vg0 g0_src 0 0
rg0 g0_src g0 50

* PULSER
* Seven 0 to 5 V cycles at 10 MHz through 4 ohm, high impedance before and after
vpulse pulse_src 0 pulse(0 {vdd5} 5.5u 2n 2n 48n 100n 7)
rpulse pulse_src pulse_out 4
vpulse_on pulse_on 0 pwl(0 0 5450n 0 5451n 1 6200n 1 6201n 0)
spulse pulse_out tx pulse_on 0 pulser_switch
.model pulser_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

* TRANSDUCER AND ECHO
* The echo starts 3 us after the pair closes and is fitted over six periods, from 0.4 us after its
* start to the end of the run; nine periods to 10.55 us gave the same gain within 0.0002 dB.
xtransducer tx echo transducer
vecho echo 0 sin(0 6m 10meg 9.25u)

* DEVICE UNDER TEST AND ADC
xdut tx out clk pd tx_en g1 g0 ready vdd vdd5 0 areta
xadc out clk clkb vdd 0 adc_sampler

* The step is capped at 1 ns, with trtol=1 in the control section. With the default trtol a cap of
* 0.5 ns or 1 ns let the sequencer's counter gain or lose counts without any error from the
* simulator. At trtol=1 the truncation error follows the flip-flops' switching, and every figure
* agrees with a 0.2 ns cap within 0.3 mV and 0.01 dB at each corner, in two thirds of the time.
.tran 1n 10.25u 0 1n
.control
set num_threads=1
option interp
set wr_singlescale
set wr_vecnames
* gmin back at its default and abstol at 100 pA. They were set after runs stopped at slow_cold
* and tt on the vdd5 branch current; the cause turned out to be the kit's well diodes, since made
* capacitors, and the options stay because the signed figures were made with them (see the note on
* gmin in the sequencer's transients). A few pA of leakage into inn moves the output through C_F
* by under 0.1 mV over this run.
* KLU factors and solves the matrix, about 6400 equations that are mostly the sequencer's, in about
* half the time of the default solver, with the same time points; vntol=1e-5 loosens Newton's test
* only for nodes near ground and saves 4% of the iterations. Together they cut the run by about 30%,
* and every figure stays within 0.1 mV and 0.001 dB at each corner (see the note on the time step).
option gmin=1e-12 abstol=1e-10 trtol=1 vntol=1e-5 klu
run
rusage traniter tranpoints rejected time
let idd = -i(vdd)
let idd5 = -i(vdd5)
wrdata system.txt v(out) v(xadc.hold) v(tx) xdut.xrx.rx xdut.xrx.xsw.s v(clk) v(pd) v(tx_en) xdut.xrx.vcm xdut.xrx.xbias.vsrc xdut.fast xdut.rst xdut.sw_g v(ready) v(vdd) v(vdd5) idd idd5 xdut.rtz_g xdut.sw_on xdut.rtz xdut.xls_sw.in_n xdut.xls_sw.set xdut.xls_sw.set_n xdut.xls_sw.drive xdut.xls_sw.vgh xdut.xls_sw.b1 xdut.xls_sw.b2 xdut.xls_sw.b3 xdut.xls_rtz.in_n xdut.xls_rtz.set xdut.xls_rtz.set_n xdut.xls_rtz.drive xdut.xls_rtz.vgh xdut.xls_rtz.b1 xdut.xls_rtz.b2 xdut.xls_rtz.b3
.endc
.end
