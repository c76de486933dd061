* switch_ms2: on-resistance of the Lg capacitor switch and what it leaves across Lg when off
vhigh high 0 {vdd}

* switch on, C1 branch driven from rf_in and lg_b grounded through a sense
* source, MS6 off with lg_m grounded
vdrive rf_in 0 dc 0 ac 1
vsense lg_b 0 0
xon rf_in 0 lg_b high 0 0 0 gate_switch

* off
vdrive_off rf_in_off 0 dc 0 ac 1
vsense_off lg_b_off 0 0
xoff rf_in_off 0 lg_b_off 0 high 0 0 gate_switch

.control
set num_threads=1
op
let ron_dc = 1 / @n.xon.xms2.nsg13_lv_nmos[gds]
echo "ms2_ron_dc_ohm = $&ron_dc"

* series resistance of the on branch at 2.44 GHz, C1's own included
ac lin 1 2.44e9 2.44e9
let z = 1 / i(vsense)
let ron_rf = real(z)
echo "ms2_branch_r_2g44_ohm = $&ron_rf"

ac lin 1 5.25e9 5.25e9
let coff = imag(i(vsense_off)) / (2 * pi * 5.25e9) * 1e15
echo "ms2_off_c_5g25_ff = $&coff"
.endc
.end
