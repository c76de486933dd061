* gate_switch_ron: series resistance of the on branches and capacitance left across Lg when off
vhigh high 0 {vdd}

* 2.4 GHz code, MS2 on with its gate high through Rs2 and switch node held
* at 0 V, MS6 off with lg_m at 0 V
vdrive rf_in 0 dc 0 ac 1
vsense lg_b 0 0
xon rf_in 0 lg_b high 0 0 0 gate_switch

* MS2 off, gate low and switch node held at vdd/2
vdrive_off rf_in_off 0 dc 0 ac 1
vsense_off lg_b_off 0 0
xoff rf_in_off 0 lg_b_off 0 high 0 0 gate_switch

* 5.2 GHz code, MS6 on with its gate high through Rs6, MS2 off with rf_in at 0 V
vdrive_mid lg_m_mid 0 dc 0 ac 1
vsense_mid lg_b_mid 0 0
xmid 0 lg_m_mid lg_b_mid 0 high high 0 gate_switch

.control
set num_threads=1

* real part of the branch impedance, C1's own loss included
ac lin 1 2.44e9 2.44e9
let branch_r = real(1 / i(vsense))
echo "branch_r_2g44_ohm = $&branch_r"

ac lin 1 5.25e9 5.25e9
let off_c = imag(i(vsense_off)) / (2 * pi * 5.25e9) * 1e15
echo "off_c_5g25_ff = $&off_c"
let ms6_r = real(1 / i(vsense_mid))
echo "ms6_r_5g25_ohm = $&ms6_r"
.endc
.end
