* Chotune core, the six leaf cells as drawn

.subckt chotune_core rf_in lg_b src tank rf_out band0 band1 ibias vdd vss
xdecode band0 band1 en_mid en_mid_b en_low en_low_b vdd vss band_decode
xbias ibias vbias vsink vdd vss bias
xgate rf_in lg_b en_low en_low_b vss gate_switch
xinput lg_b src tank vbias en_mid en_mid_b vdd vss input_stage
xbank tank en_mid en_mid_b en_low en_low_b vdd vss tank_bank
xbuffer tank rf_out vsink vdd vss output_buffer
.ends chotune_core
