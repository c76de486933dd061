* band_change: 2.4 GHz mode to 5.2 GHz mode at 20 ns under a 5.25 GHz tone
.include spice/chotune.spice
.include benches/harness.spice
.param b1=1 b0=1 c1=0 c0=0 tchange=20n

* -30 dBm available
vin source 0 dc 0 sin(0 20m 5.25e9)
rsource source rf_in 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss chotune

.control
set num_threads=1
save v(rf_out)
tran 1.9e-12 100e-9 0 1.9e-12
wrdata out.txt v(rf_out)
echo end of data >> out.txt
.endc
.end
