ARETA whole receive path with TX_EN rising four cycles after PD release, during BIAS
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
vtx_en tx_en_src 0 pwl(0 0 212.5n 0 213.5n {vdd} 1062.5n {vdd} 1063.5n 0)
rtx_en tx_en_src tx_en 50
vg1 g1_src 0 0
rg1 g1_src g1 50
vg0 g0_src 0 0
rg0 g0_src g0 50

* PULSER
* Seven 0 to 5 V cycles at 10 MHz through 4 ohm, high impedance before and after
vpulse pulse_src 0 pulse(0 {vdd5} 0.4u 2n 2n 48n 100n 7)
rpulse pulse_src pulse_out 4
vpulse_on pulse_on 0 pwl(0 0 350n 0 351n 1 1100n 1 1101n 0)
spulse pulse_out tx pulse_on 0 pulser_switch
.model pulser_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

* TRANSDUCER
xtransducer tx echo transducer
recho echo 0 1m

* DEVICE UNDER TEST AND ADC
xdut tx out clk pd tx_en g1 g0 ready vdd vdd5 0 areta
xadc out clk clkb vdd 0 adc_sampler

* step capped at 1 ns with trtol=1, as in the whole-circuit bench
.tran 1n 4.5u 0 1n
.control
set num_threads=1
option interp
set wr_singlescale
set wr_vecnames
* gmin back at its default and abstol at 100 pA, kept as in the system bench (see the note on gmin
* in the sequencer's transients). KLU and vntol=1e-5 as in the system bench.
option gmin=1e-12 abstol=1e-10 trtol=1 vntol=1e-5 klu
run
rusage traniter tranpoints rejected time
let idd = -i(vdd)
let idd5 = -i(vdd5)
wrdata early_transmit.txt v(out) v(xadc.hold) v(tx) xdut.xrx.rx xdut.xrx.xsw.s v(clk) v(pd) v(tx_en) xdut.xrx.vcm xdut.xrx.xbias.vsrc xdut.fast xdut.rst xdut.sw_g v(ready) v(vdd) v(vdd5) idd idd5
.endc
.end
