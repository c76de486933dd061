* nf_sweep: noise figure from 1 to 7 GHz in each band's pin code
.include spice/chotune.spice
.include benches/harness.spice
.param b1=1 b0=1

* The source resistor is noiseless here and its 290 K noise is added below,
* because ngspice's resistor temp parameter acts as an offset.
vin source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
* The load's own noise is counted, as in the noise benches.
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune

.control
set num_threads=1
set sqrnoise

* 10 MHz steps, so that 2.44, 3.5 and 5.25 GHz are points 144, 250 and 425.
* Each noise run adds a spectrum plot and an integrated one, so the
* spectra are noise1, noise3 and noise5.

* 2.4 GHz mode
alterparam b1=1
alterparam b0=1
reset
noise v(rf_out) vin lin 601 1e9 7e9
setplot noise1
let nf = 10 * log10(1 + inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
wrdata nf_2g4.txt nf
echo end of data >> nf_2g4.txt
let at = nf[144]
echo "nf_db_2g44 = $&at"

* 3.5 GHz mode
alterparam b1=0
alterparam b0=1
reset
noise v(rf_out) vin lin 601 1e9 7e9
setplot noise3
let nf = 10 * log10(1 + inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
wrdata nf_3g5.txt nf
echo end of data >> nf_3g5.txt
let at = nf[250]
echo "nf_db_3g5 = $&at"

* 5.2 GHz mode
alterparam b1=0
alterparam b0=0
reset
noise v(rf_out) vin lin 601 1e9 7e9
setplot noise5
let nf = 10 * log10(1 + inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
wrdata nf_5g2.txt nf
echo end of data >> nf_5g2.txt
let at = nf[425]
echo "nf_db_5g25 = $&at"
.endc
.end
