* gate_switch_ron: series resistance of the on branch and capacitance left across Lg when off
vhigh high 0 {vdd}

* switch on, gate high through Rs2 and switch node held at 0 V
vdrive rf_in 0 dc 0 ac 1
vsense lg_b 0 0
xon rf_in lg_b high 0 0 gate_switch

* switch off, gate low and switch node held at vdd/2
vdrive_off rf_in_off 0 dc 0 ac 1
vsense_off lg_b_off 0 0
xoff rf_in_off lg_b_off 0 high 0 gate_switch

.control
set num_threads=1

* real part of the branch impedance, C1's own loss included
ac lin 1 2.44e9 2.44e9
let branch_r = real(1 / i(vsense))
echo "branch_r_2g44_ohm = $&branch_r"

ac lin 1 5.25e9 5.25e9
let off_c = imag(i(vsense_off)) / (2 * pi * 5.25e9) * 1e15
echo "off_c_5g25_ff = $&off_c"
.endc
.end
