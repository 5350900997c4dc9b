ARETA small-signal gain at 5 MHz and upper -3 dB bandwidth at one gain code
.include $ROOT/spice/preamp.spice
.include $ROOT/spice/areta.spice
.include $ROOT/benches/include/adc_load.spice

* GAIN CODE
* code is G[1:0] read as a number: 0 for 32 dB, 1 for 26 dB, 2 for 22.5 dB, 3 for 20 dB
.param code=0
.param g1_level={floor(code / 2) * vdd}
.param g0_level={(code - 2 * floor(code / 2)) * vdd}
.param nominal_db={code == 0 ? 32 : code == 1 ? 26 : code == 2 ? 22.5 : 20}

* SUPPLIES
vdd vdd 0 {vdd}
vdd5 vdd5 0 {vdd5}

* CONTROLS, held in the listening state
vhigh high_src 0 {vdd}
vlow low_src 0 0
rsw_on high_src sw_on 50
rrtz low_src rtz 50
rclamp low_src clamp 50
rrst low_src rst 50
rbias_en high_src bias_en 50
rfast low_src fast 50
vg1 g1_src 0 {g1_level}
rg1 g1_src g1 50
vg0 g0_src 0 {g0_level}
rg0 g0_src g0 50
xls_sw sw_on sw_g vdd vdd5 0 level_shifter
xls_rtz rtz rtz_g vdd vdd5 0 level_shifter

* SOURCE IN SERIES WITH THE TRANSDUCER CAPACITANCE
vsig sig 0 dc 0 ac 1
csig sig tx 2.5n

* the code's nominal gain, read back as a voltage
vnominal nominal 0 {nominal_db}

xrx tx out sw_g rtz_g clamp rst bias_en fast g0 g1 vdd vdd5 0 receive_path
xadc out 0 adc_load

.control
set num_threads=1
op
let nominal_db = v(nominal)
set nominal_db = "$&nominal_db"
ac dec 50 100k 1g
let gain_db = vdb(out)
meas ac gain_5mhz_db find gain_db at=5meg
meas ac peak max gain_db from=5meg to=1g
let corner_level = gain_5mhz_db - 3
meas ac f3db when gain_db = corner_level fall=1 from=5meg
let f3db_mhz = f3db / 1e6
let error_db = gain_5mhz_db - $nominal_db
let peaking_db = peak - gain_5mhz_db
echo "gain_5mhz_db = $&gain_5mhz_db"
echo "error_db = $&error_db"
echo "f3db_mhz = $&f3db_mhz"
echo "peaking_db = $&peaking_db"
set wr_singlescale
set wr_vecnames
wrdata matrix_ac.txt gain_db
.endc
.end
