* decode: band0 swept through its threshold with band1 high
.include spice/chotune.spice
.include benches/harness.spice
.param b1=1 b0=0

rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out band0_ramp band1 ibias vdd vss vdd_out vss_out chotune
* band0 as a fraction of vdd
vfraction fraction 0 dc 0
bramp band0_drive_ramp 0 v = v(fraction) * {vdd}
rramp band0_drive_ramp band0_ramp 1k

.control
set num_threads=1
save v(band0_ramp) v(vss) v(xdut.xcore.en_mid) v(xdut.xcore.en_low)
dc vfraction 0 1 0.0005

* en_low may never lead en_mid, because the Lg capacitor without the aux path mismatches 2.44 GHz
let mid = v(xdut.xcore.en_mid) - v(vss)
let low = v(xdut.xcore.en_low) - v(vss)
let supply = vecmax(v(band0_ramp))
let low_on = low gt 0.5 * supply
let mid_at_low_on = vecmin(mid + (1 - low_on) * 10) / supply
echo "mid_at_low_on_ratio = $&mid_at_low_on"
.endc
.end
