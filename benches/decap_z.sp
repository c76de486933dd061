* decap_z: impedance of the damped decoupling from vdd to vss
vdrive drive 0 dc {vdd} ac 1
vsense drive vdd 0
xdut vdd 0 decap

.control
set num_threads=1
ac lin 1 0.5e9 0.5e9
let z = v(vdd) / i(vsense)
let c = -1 / (2 * pi * 0.5e9 * imag(z)) * 1e12
echo "c_0g5_pf = $&c"

ac lin 1 2.44e9 2.44e9
let z = v(vdd) / i(vsense)
let r = real(z)
let c = -1 / (2 * pi * 2.44e9 * imag(z)) * 1e12
echo "r_2g44_ohm = $&r"
echo "c_2g44_pf = $&c"
.endc
.end
