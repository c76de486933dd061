* Chotune band-switched LNA: core, coils and pad allowances
.include coils.spice
.include chotune_core.spice

.subckt chotune rf_in rf_out band0 band1 ibias vdd vss
xcore rf_in lg_b src tank rf_out band0 band1 ibias vdd vss chotune_core

xlg rf_in lg_b coil l=2.85n
xls src vss coil l=0.45n
xld vdd tank coil l=1.5n

* the bondpad model carries no capacitance
cpad_in rf_in vss 80f
cpad_out rf_out vss 80f
.ends chotune
