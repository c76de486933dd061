* bias_copy: currents of M1 and sink copies biased from the cell's vbias and vsink
vsupply vdd 0 {vdd}

* ibias from an ideal 100 uA source with 1 Mohm across it
iref vdd ibias 100u
rshunt vdd ibias 1meg

xdut ibias vbias vsink vdd 0 bias

* M1 copy behind the input stage's 47 kohm Rg, at M1's 0.5 V of drain
rgate vbias gate 47k
vdrain_m1 drain_m1 0 0.5
xm1 drain_m1 gate 0 0 sg13_lv_nmos w=160u l=0.13u ng=64

* sink copy, 70 fingers as in the output buffer
vdrain_sink drain_sink 0 0.5
xsink drain_sink vsink 0 0 sg13_lv_nmos w=140u l=0.5u ng=70

.control
set num_threads=1
op
let m1_copy = -i(vdrain_m1) * 1e3
let sink_copy = -i(vdrain_sink) * 1e3
echo "m1_copy_ma = $&m1_copy"
echo "sink_copy_ma = $&sink_copy"
.endc
.end
