* input_stage_cin: capacitance into lg_b through Cdc with the aux path off and on
vsupply vdd 0 {vdd}
vgate bias 0 0.65

* 5.2 GHz mode, aux path off
vdrive_off lg_off 0 dc 0 ac 1
vtank_off tank_off vdd 0
xoff lg_off 0 tank_off bias 0 vdd vdd 0 input_stage

* 3.5 GHz mode, aux path on
vdrive_on lg_on 0 dc 0 ac 1
vtank_on tank_on vdd 0
xon lg_on 0 tank_on bias vdd 0 vdd 0 input_stage

.control
set num_threads=1
ac lin 1 3.5e9 3.5e9
let cin_off = imag(-i(vdrive_off)) / (2 * pi * 3.5e9) * 1e15
let cin_on = imag(-i(vdrive_on)) / (2 * pi * 3.5e9) * 1e15
let cin_ratio = cin_on / cin_off
echo "cin_off_ff = $&cin_off"
echo "cin_on_ff = $&cin_on"
echo "cin_ratio = $&cin_ratio"
.endc
.end
