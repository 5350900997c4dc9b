ARETA whole receive path with a burst placed by parameters: TX_EN in SETTLE, PD around TX_EN falling, a PD pulse after TX_EN falls, TX_EN phase
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/areta.spice
.include $ROOT/benches/include/transducer.spice
.include $ROOT/benches/include/adc_sampler.spice

* TIMING
* TX_EN rises at tx_start and falls with the burst's last falling edge. PD rises at pd_rise and
* falls again pd_width later; pd_rise past the end of the run leaves PD low.
.param tx_start=1612.5n pd_rise=1 pd_width=1
.param burst_start={tx_start + 100n}
.param tx_end={burst_start + 650n}

* SUPPLIES
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* CLOCK, 40 MHz through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
rclk clk_src clk 50
vclkb clkb_src 0 pulse({vdd} 0 0 1n 1n 11.5n 25n)
rclkb clkb_src clkb 50

* CONTROLS
vpd pd_src 0 pwl(0 {vdd} 112.5n {vdd} 113.5n 0 {pd_rise} 0 {pd_rise + 1n} {vdd} {pd_rise + pd_width} {vdd}
+ {pd_rise + pd_width + 1n} 0)
rpd pd_src pd 50
vtx_en tx_en_src 0 pwl(0 0 {tx_start} 0 {tx_start + 1n} {vdd} {tx_end - 1n} {vdd} {tx_end} 0)
rtx_en tx_en_src tx_en 50
vlow low_src 0 0
rg1 low_src g1 50
rg0 low_src g0 50

* PULSER
* Seven 0 to 5 V cycles at 10 MHz through 4 ohm, high impedance before and after
vpulse pulse_src 0 pulse(0 {vdd5} {burst_start} 2n 2n 48n 100n 7)
rpulse pulse_src pulse_out 4
vpulse_on pulse_on 0 pwl(0 0 {burst_start - 50n} 0 {burst_start - 49n} 1 {burst_start + 700n} 1 {burst_start + 701n} 0)
spulse pulse_out tx pulse_on 0 pulser_switch
.model pulser_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

* TRANSDUCER
xtransducer tx echo transducer
recho echo 0 1m

* DEVICE UNDER TEST AND ADC
xdut tx out clk pd tx_en g1 g0 ready vdd vdd5 0 areta
xadc out clk clkb vdd 0 adc_sampler

* step capped at 1 ns with trtol=1, as in the whole-circuit bench
.tran 1n 5.6u 0 1n
.control
set num_threads=1
option interp
set wr_singlescale
set wr_vecnames
* as in the whole-circuit bench
option gmin=1e-12 abstol=1e-10 trtol=1 vntol=1e-5 klu
run
rusage traniter tranpoints rejected time
let idd = -i(vdd)
let idd5 = -i(vdd5)
wrdata system_variant.txt v(out) v(xadc.hold) v(tx) xdut.xrx.rx xdut.xrx.xsw.s v(clk) v(pd) v(tx_en) xdut.fast xdut.rst xdut.rtz xdut.sw_g xdut.bias_en v(ready) v(vdd) v(vdd5) idd idd5
.endc
.end
