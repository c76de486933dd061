* function: the whole LNA passing a tone at each pin code's band centre
.include spice/chotune.spice
.include benches/harness.spice
.param b1=0 b0=0 ftone=5.25e9

* -30 dBm available from 50 ohm is 20 mV of EMF, peak, and the blocker case sets 200 mV (-10 dBm)
.param emf=20m
vin source 0 dc 0 sin(0 {emf} {ftone})
rsource source rf_in 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune

.control
set num_threads=1
save v(source) v(rf_out) v(vss) v(xdut.src) v(xdut.lg_b) v(xdut.xcore.xbuffer_src)
save v(xdut.xcore.xinput_aux_s) v(xdut.xcore.xgate_sw) v(xdut.xcore.xbank_mid) v(xdut.xcore.xbank_low) v(xdut.xcore.xbank_dq)
save v(vdd) v(xdut.tank) v(xdut.xcore.xinput_cas) v(xdut.xcore.xinput_g1) v(xdut.xcore.xinput_ms1_g) v(xdut.xcore.xgate_ms2_g)
save v(xdut.xcore.xbank_mid_g) v(xdut.xcore.xbank_low_g) v(xdut.xcore.xbank_dq_g) v(xdut.xcore.vsink)
save v(vdd_out) v(vss_out) v(xdut.lg_m) v(xdut.xcore.xgate_ms6_g)
define larger(a, b) (a + b + abs(a - b)) / 2
define terminals(d, g, s, b) vecmax(larger(larger(larger(abs(d - s), abs(g - s)), abs(g - d)), larger(larger(abs(d - b), abs(s - b)), abs(g - b))))
foreach code 00 01 11 10
  if $code = 00
    alterparam b1=0
    alterparam b0=0
    alterparam ftone=5.25e9
    let frequency = 5.25e9
  end
  if $code = 01
    alterparam b1=0
    alterparam b0=1
    alterparam ftone=3.5e9
    let frequency = 3.5e9
  end
  if $code = 11
    alterparam b1=1
    alterparam b0=1
    alterparam ftone=2.44e9
    let frequency = 2.44e9
  end
  if $code = 10
    alterparam b1=1
    alterparam b0=0
    alterparam ftone=5.25e9
    let frequency = 5.25e9
  end
  reset

  * 15 cycles to settle and 10 measured, 200 steps a cycle
  let step = 1 / frequency / 200
  let stop = 25 / frequency
  echo "centre_hz_$code = $&frequency"
  echo "stop_s_$code = $&stop"
  tran $&step $&stop 0 $&step

  * the sink's least drain voltage
  let sink = v(xdut.xcore.xbuffer_src) - v(vss_out)
  let sink_vds = vecmin(sink)
  echo "sink_vds_min_$code = $&sink_vds"

  * the largest voltage across a switch, drain to source, on or off
  let ms1 = vecmax(abs(v(xdut.xcore.xinput_aux_s) - v(xdut.src)))
  let ms2 = vecmax(abs(v(xdut.xcore.xgate_sw) - v(xdut.lg_b)))
  let ms3 = vecmax(abs(v(xdut.xcore.xbank_mid) - v(vss)))
  let ms4 = vecmax(abs(v(xdut.xcore.xbank_low) - v(vss)))
  let ms5 = vecmax(abs(v(xdut.xcore.xbank_dq) - v(vss)))
  let ms6 = vecmax(abs(v(xdut.lg_m) - v(xdut.lg_b)))
  echo "ms1_v_$code = $&ms1"
  echo "ms2_v_$code = $&ms2"
  echo "ms3_v_$code = $&ms3"
  echo "ms4_v_$code = $&ms4"
  echo "ms5_v_$code = $&ms5"
  echo "ms6_v_$code = $&ms6"
  let off_switch = larger(larger(larger(ms1, ms2), larger(ms3, ms4)), larger(ms5, ms6))
  echo "off_switch_v_$code = $&off_switch"

  * the largest voltage between two terminals of each RF device, bulk included
  let dev_mcas = terminals(v(xdut.tank), v(vdd), v(xdut.xcore.xinput_cas), v(vss))
  let dev_m1 = terminals(v(xdut.xcore.xinput_cas), v(xdut.xcore.xinput_g1), v(xdut.src), v(vss))
  let dev_m2 = terminals(v(xdut.xcore.xinput_cas), v(xdut.xcore.xinput_g1), v(xdut.xcore.xinput_aux_s), v(vss))
  let dev_ms1 = terminals(v(xdut.xcore.xinput_aux_s), v(xdut.xcore.xinput_ms1_g), v(xdut.src), v(vss))
  let dev_ms2 = terminals(v(xdut.xcore.xgate_sw), v(xdut.xcore.xgate_ms2_g), v(xdut.lg_b), v(vss))
  let dev_ms3 = terminals(v(xdut.xcore.xbank_mid), v(xdut.xcore.xbank_mid_g), v(vss), v(vss))
  let dev_ms4 = terminals(v(xdut.xcore.xbank_low), v(xdut.xcore.xbank_low_g), v(vss), v(vss))
  let dev_ms5 = terminals(v(xdut.xcore.xbank_dq), v(xdut.xcore.xbank_dq_g), v(vss), v(vss))
  let dev_ms6 = terminals(v(xdut.lg_m), v(xdut.xcore.xgate_ms6_g), v(xdut.lg_b), v(vss))
  let dev_msf = terminals(v(vdd_out), v(xdut.tank), v(xdut.xcore.xbuffer_src), v(vss))
  let dev_msnk = terminals(v(xdut.xcore.xbuffer_src), v(xdut.xcore.vsink), v(vss_out), v(vss))
  let device_v = larger(larger(larger(dev_mcas, dev_m1), larger(dev_m2, dev_ms1)), larger(larger(dev_ms2, dev_ms3), larger(dev_ms4, dev_ms5)))
  let device_v = larger(device_v, larger(larger(dev_msf, dev_msnk), dev_ms6))
  echo "device_v_$code = $&device_v"
  echo "devices_$code mcas $&dev_mcas m1 $&dev_m1 m2 $&dev_m2 ms1 $&dev_ms1 ms2 $&dev_ms2 ms3 $&dev_ms3 ms4 $&dev_ms4 ms5 $&dev_ms5 ms6 $&dev_ms6 msf $&dev_msf msnk $&dev_msnk"

  wrdata source_{$code}.txt v(source)
  echo end of data >> source_{$code}.txt
  wrdata out_{$code}.txt v(rf_out)
  echo end of data >> out_{$code}.txt
  destroy all
end
echo end of data
.endc
.end
