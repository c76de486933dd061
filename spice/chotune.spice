* Chotune band-switched LNA: core, coils and pad allowances
.include coils.spice
.include chotune_core.spice

.subckt chotune rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out
xcore rf_in lg_m lg_b src tank rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune_core

* Lg is tapped at lg_m, and MS6 in the core shorts its second section in the
* 5.2 GHz codes. The two sections are modelled without mutual coupling.
* Sizes from the extracted core at tt: 1.4 nH alone puts the 5.2 GHz mode's
* S11 at -17.5 dB or better at 5.25 GHz (1.9 nH left +29 ohm of reactance), and
* the 3.6 nH total keeps the 2.4 and 3.5 GHz matches where they were.
xlga rf_in lg_m coil l=1.4n
xlgb lg_m lg_b coil l=2.2n
* source degeneration, sets the real part of the input near 50 ohm
xls src vss coil l=0.45n
* drain tank: 1.4 nH puts the 5.2 GHz mode's peak near 4.96 GHz (tt) on the
* bank's own capacitance; 1.3 nH centres it but costs about 1 dB at 2.44 GHz
* at ss_hot, the band with the least gain
xld vdd tank coil l=1.4n

* the bondpad model carries no capacitance
cpad_in rf_in vss 80f
cpad_out rf_out vss 80f
.ends chotune
