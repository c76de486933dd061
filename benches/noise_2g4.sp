* noise_2g4: noise figure at 2.44 GHz and at the channel's edges, 2.4 GHz mode
.include spice/chotune.spice
.include benches/harness.spice
.param b1=1 b0=1

* The source resistor is noiseless here and its 290 K noise is added below,
* because ngspice's resistor temp parameter acts as an offset.
vin source 0 dc 0 ac 1
rsource source rf_in 50 noisy=0
* The load's own noise is counted, which the standard definition of NF leaves
* out, so the figures read slightly above it.
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune

.control
set num_threads=1
set sqrnoise
noise v(rf_out) vin lin 2 2.44e9 2.441e9 1
setplot noise1
* with sqrnoise the spectrum is already in V^2/Hz
let excess = inoise_spectrum[0]
let factor = 1 + excess / (4 * 1.380649e-23 * 290 * 50)
let nf = 10 * log10(factor)
echo "nf_db = $&nf"

* the channel's edges, 2.400 and 2.4835 GHz, as the two points of a second run,
* whose spectrum is noise3
noise v(rf_out) vin lin 2 2.4e9 2.4835e9
setplot noise3
let edges = 10 * log10(1 + inoise_spectrum / (4 * 1.380649e-23 * 290 * 50))
let nf_low = edges[0]
let nf_high = edges[1]
echo "nf_low_db = $&nf_low"
echo "nf_high_db = $&nf_high"

* contributors over the 1 MHz above the centre
setplot noise2
print all > contributors.txt
echo end of data >> contributors.txt
.endc
.end
