* PREAMPLIFIER
.subckt preamp rx out g0 g1 rst pd nbias pbias ncas pcas vcm vdd vss
xota vcm inn out nbias pbias ncas pcas pd vdd vss ota
xcap rx inn out g0 g1 vdd vss cap_bank
xrst inn out rst rstb vdd vss reset_pr
xrstb rst vss vss vdd vdd rstb sky130_fd_sc_hd__inv_4
.ends preamp
