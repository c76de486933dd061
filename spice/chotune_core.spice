* Chotune core, the seven leaf cells as drawn

.subckt chotune_core rf_in lg_m lg_b src tank rf_out band0 band1 ibias vdd vss vdd_out vss_out
xdecode band0 band1 en_mid en_mid_b en_low en_low_b vdd vss band_decode
xbias ibias vbias vsink vdd vss bias
xgate rf_in lg_m lg_b en_low en_low_b en_mid_b vss gate_switch
xinput lg_b src tank vbias en_mid en_mid_b vdd vss input_stage
xbank tank en_mid en_mid_b en_low en_low_b vdd vss tank_bank
xbuffer tank rf_out vsink vdd_out vss_out vss output_buffer
xdecap vdd vss decap
.ends chotune_core
