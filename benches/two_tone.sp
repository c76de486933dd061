* two_tone: third-order products of two tones about 2.44 GHz, 2.4 GHz mode
.include spice/chotune.spice
.include benches/harness.spice
.param b1=1 b0=1
.param tone_dbm=-20
.param emf={2 * sqrt(100 * 1e-3 * pwr(10, tone_dbm / 10))}

vtone_low source tone_mid dc 0 sin(0 {emf} 2.43e9)
vtone_high tone_mid 0 dc 0 sin(0 {emf} 2.45e9)
rsource source rf_in 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune

.control
set num_threads=1
save v(rf_out)

* 20 ns to settle and 100 ns measured, 100 steps a cycle at 2.44 GHz
tran 4.1e-12 120e-9 0 4.1e-12
wrdata out.txt v(rf_out)
echo end of data >> out.txt
.endc
.end
