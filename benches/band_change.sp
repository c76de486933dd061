* band_change: 2.4 GHz mode to 5.2 GHz mode at 20 ns under a 5.25 GHz tone
.include spice/chotune.spice
.include benches/harness.spice
.param b1=1 b0=1 c1=0 c0=0 tchange=20n

* -30 dBm available
vin source 0 dc 0 sin(0 20m 5.25e9)
rsource source rf_in 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune

* The run is 3.2 us long, so it takes 10 steps a cycle (19 ps).
* At that step the trapezoidal rule read the 5.25 GHz tone 1.4 dB low and gear
* 7 dB low, and over the first 100 ns after the change the trapezoidal rule
* followed gear at 100 steps a cycle to 0.1 dB, relative to the last amplitude.
.options method=trap

.control
set num_threads=1
save v(rf_out)

* the steady state is the mean over the windows from 3 us after the change on
tran 19e-12 3.22e-6 0 19e-12
wrdata out.txt v(rf_out)
echo end of data >> out.txt
.endc
.end
