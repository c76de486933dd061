* thermal_noise: rppd and coil resistors against 4kTR at the corner temperature
vdrive1 a 0 dc 0 ac 1
rfeed1 a na 1e15 noisy=0
xr1 na 0 0 rppd w=0.5u l=90u b=0 m=1

vdrive2 b 0 dc 0 ac 1
rfeed2 b nb 1e15 noisy=0
.include spice/coils.spice
xl1 nb 0 coil l=2.85n

.control
set num_threads=1
ac lin 1 1e7 1e7
let r1 = real(v(na) / v(a) * 1e15)
let r2 = real(v(nb) / v(b) * 1e15)
set rppd_ohm = "$&r1"
set coil_ohm = "$&r2"
echo "rppd_ohm = $rppd_ohm"
echo "coil_ohm = $coil_ohm"

* temperature read back from each resistor's noise, to compare with the corner's
noise v(na) vdrive1 lin 1 1e7 1e7
let rppd_kelvin = onoise_spectrum^2 / (4 * 1.380649e-23 * $rppd_ohm)
echo "rppd_noise_kelvin = $&rppd_kelvin"
noise v(nb) vdrive2 lin 1 1e7 1e7
let coil_kelvin = onoise_spectrum^2 / (4 * 1.380649e-23 * $coil_ohm)
echo "coil_noise_kelvin = $&coil_kelvin"
.endc
.end
