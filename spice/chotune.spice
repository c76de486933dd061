* Chotune band-switched LNA: core, coils and pad allowances
.include coils.spice
.include chotune_core.spice

.subckt chotune rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out
xcore rf_in lg_m lg_b src tank rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune_core

* Lg is tapped at lg_m, and MS6 in the core shorts its second section in the
* 5.2 GHz codes. The two sections are modelled without mutual coupling.
xlga rf_in lg_m coil l=1.9n
xlgb lg_m lg_b coil l=1.7n
xls src vss coil l=0.45n
xld vdd tank coil l=1.4n

* the bondpad model carries no capacitance
cpad_in rf_in vss 80f
cpad_out rf_out vss 80f
.ends chotune
