* RECEIVE PATH
* T/R switch, preamplifier, buffer and bias, with the controls as pins
.subckt receive_path tx out sw_g rtz_g clamp rst bias_en fast g0 g1 vdd vdd5 vss
xsw tx rx sw_g rtz_g clamp vdd5 vss tr_switch
xbias bias_en fast nbias pbias ncas pcas vcm vdd vss beta_bias
xpd bias_en vss vss vdd vdd pd sky130_fd_sc_hd__inv_2
xpre rx ota_out g0 g1 rst pd nbias pbias ncas pcas vcm vdd vss preamp
xbuf ota_out out nbias pd vdd vss fb fb fvf_buffer
.ends receive_path

* MACRO
.subckt areta tx out clk pd tx_en g1 g0 ready vdd vdd5 vss
xseq clk pd tx_en g0 g1 bias_en fast sw_on rtz clamp rst ready gl0 gl1 vdd vss sequencer
xls_sw sw_on sw_g vdd vdd5 vss level_shifter
xls_rtz rtz rtz_g vdd vdd5 vss level_shifter
xrx tx out sw_g rtz_g clamp rst bias_en fast gl0 gl1 vdd vdd5 vss receive_path
.ends areta
