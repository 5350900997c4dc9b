ARETA supply current in power-down with the 40 MHz clock running and stopped
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/areta.spice
.include $ROOT/benches/include/transducer.spice
.include $ROOT/benches/include/adc_sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* CLOCK AND CONTROLS
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 11.5n 25n)
rclk clk_src clk 50
vclkb clkb_src 0 pulse({vdd} 0 0 1n 1n 11.5n 25n)
rclkb clkb_src clkb 50
vhigh high_src 0 {vdd}
vlow low_src 0 0
rpd high_src pd 50
rtx_en low_src tx_en 50
rg1 low_src g1 50
rg0 low_src g0 50

* TRANSDUCER, pulser high impedance
xtransducer tx echo transducer
recho echo 0 1m

xdut tx out clk pd tx_en g1 g0 ready vdd vdd5 0 areta
xadc out clk clkb vdd 0 adc_sampler

.control
set num_threads=1
* gmin back at its default and abstol at 100 pA, kept as in the system bench (see the note on gmin
* in the sequencer's transients). 1e-12 S across every junction adds at most a few nA to the
* supply current (about 1500 junctions, 1.8 V at most), and the 100 pA tolerance is a residual at
* the supply nodes far below the 5 uA limit.
option gmin=1e-12 abstol=1e-10 trtol=1 vntol=1e-5 klu
* step capped at 1 ns with trtol=1, as in the whole-circuit bench. At fast_hot the average read
* 3.245 uA against 3.275 uA at a 0.2 ns cap, and 3.292 uA with KLU and vntol=1e-5 (the solver and
* Newton's test of the whole-circuit bench), with the same time points in less time
tran 1n 2u 0 1n
rusage traniter tranpoints rejected time
meas tran vdd_avg avg i(vdd) from=1u to=2u
meas tran vdd5_avg avg i(vdd5) from=1u to=2u
meas tran clock_avg avg i(vclk) from=1u to=2u
let vdd_ua = -vdd_avg * 1e6
let vdd5_ua = -vdd5_avg * 1e6
let supply_ua = vdd_ua + vdd5_ua
echo "vdd_ua = $&vdd_ua"
echo "vdd5_ua = $&vdd5_ua"
let clock_pin_ua = -clock_avg * 1e6
echo "supply_ua = $&supply_ua"
echo "clock_pin_ua = $&clock_pin_ua"

* clock held low
alter @vclk[pulse] = [ 0 0 0 1e-9 1e-9 11.5e-9 25e-9 ]
alter @vclkb[pulse] = [ 1.8 1.8 0 1e-9 1e-9 11.5e-9 25e-9 ]
* Nothing switches with the clock stopped, so the step may grow to 10 ns.
tran 0.5n 2u 0 10n
rusage traniter tranpoints rejected time
meas tran vdd_stopped avg i(vdd) from=1u to=2u
meas tran vdd5_stopped avg i(vdd5) from=1u to=2u
let stopped_ua = -(vdd_stopped + vdd5_stopped) * 1e6
echo "clock_stopped_ua = $&stopped_ua"
.endc
.end
