* band_decode_levels: enable levels with band0 swept at DC and band1 held high
vsupply vdd 0 {vdd}

* band pins through 1 kohm, each as a fraction of vdd
vfraction0 fraction0 0 dc 0
vfraction1 fraction1 0 dc 1
bband0 band0_drive 0 v = v(fraction0) * v(vdd)
bband1 band1_drive 0 v = v(fraction1) * v(vdd)
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k

* each enable line held at vdd/2 through 40 kohm, standing for the hold dividers
vhalf half 0 {vdd / 2}
rload_mid en_mid half 40k
rload_mid_b en_mid_b half 40k
rload_low en_low half 40k
rload_low_b en_low_b half 40k

xdut band0 band1 en_mid en_mid_b en_low en_low_b vdd 0 band_decode

.control
set num_threads=1
save v(vdd) v(en_mid) v(en_mid_b) v(en_low) v(en_low_b)
dc vfraction0 0 1 0.0005

* en_low may never rise while en_mid is still low
let supply = v(vdd)
let low_on = v(en_low) gt 0.5 * supply
let mid_at_low_on = vecmin(v(en_mid) / supply + (1 - low_on) * 10)
echo "mid_at_low_on_ratio = $&mid_at_low_on"

* levels in each pin code, named band1 then band0
foreach band1_high 0 1
  foreach band0_high 0 1
    alter vfraction1 dc = $band1_high
    alter vfraction0 dc = $band0_high
    op
    echo "code $band1_high$band0_high: en_mid $&v(en_mid) en_mid_b $&v(en_mid_b) en_low $&v(en_low) en_low_b $&v(en_low_b)"
  end
end
.endc
.end
