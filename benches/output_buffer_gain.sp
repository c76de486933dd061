* output_buffer_gain: follower gain at 2.44 GHz into 50 ohm, and the sink's headroom
vsupply vdd 0 {vdd}
vdrain vdd vdd_out 0

* tank sits at vdd through Ld in the LNA, and 150 ohm stands in for the tank's impedance
vsignal source 0 dc {vdd} ac 1
rtank source tank 150
rload rf_out 0 50

* vsink from a 2-finger replica, which the cell's Msnk copies 35 times
ireplica vdd vsink 100u
xreplica vsink vsink 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

xdut tank rf_out vsink vdd_out 0 0 output_buffer

.control
set num_threads=1
op
let follower_ma = i(vdrain) * 1e3
let sink_vds = v(xdut.src)
echo "follower_ma = $&follower_ma"
echo "sink_vds_v = $&sink_vds"

ac lin 1 2.44e9 2.44e9
let gain = 20 * log10(abs(v(rf_out)) / abs(v(source)))
echo "gain_2g44_db = $&gain"
.endc
.end
