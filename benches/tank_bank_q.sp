* tank_bank_q: bank admittance at the tank port in 2.4 GHz mode
vsupply vdd 0 {vdd}

* enables through 1 kohm, both branches on, de-Q branch off
ren_mid vdd en_mid 1k
ren_low vdd en_low 1k
ren_mid_b en_mid_b 0 1k
ren_low_b en_low_b 0 1k

* tank held at vdd as Ld holds it in the LNA
vdrive drive 0 dc {vdd} ac 1
vsense drive tank 0
xdut tank en_mid en_mid_b en_low en_low_b vdd 0 tank_bank

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let y = i(vsense) / v(tank)
let bank_q = imag(y) / real(y)
let bank_c = imag(y) / (2 * pi * 2.44e9) * 1e15
echo "bank_q_2g44 = $&bank_q"
echo "bank_c_2g44_ff = $&bank_c"
.endc
.end
