* sp_5g2_alt: S-parameters, fourth pin code, 5.2 GHz mode
.include spice/chotune.spice
.include benches/harness.spice
.param b1=1 b0=0

vin rf_in 0 dc 0 ac 1 portnum 1 z0 50
vout rf_out 0 dc 0 ac 0 portnum 2 z0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune

.control
set num_threads=1
sp lin 991 0.1e9 10e9
wrdata sp.txt S_1_1 S_2_1 S_1_2 S_2_2
echo end of data >> sp.txt
.endc
.end
