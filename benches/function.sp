* function: the whole LNA passing a -30 dBm tone at each pin code's band centre
.include spice/chotune.spice
.include benches/harness.spice
.param b1=0 b0=0 ftone=5.25e9

* -30 dBm available from 50 ohm is 20 mV of EMF, peak
vin source 0 dc 0 sin(0 20m {ftone})
rsource source rf_in 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd 0 chotune

.control
set num_threads=1
save v(source) v(rf_out) v(xdut.xcore.xbuffer.src) v(xdut.xcore.xbank.mid) v(xdut.xcore.xbank.low) v(xdut.xcore.xbank.dq)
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

  * 40 cycles to settle and 20 measured, 50 steps a cycle
  let step = 1 / frequency / 50
  let stop = 60 / frequency
  echo "centre_hz_$code = $&frequency"
  tran $&step $&stop 0 $&step

  * the sink's least drain voltage, and the largest drain voltage on a bank switch
  meas tran sink_vds min v(xdut.xcore.xbuffer.src)
  echo "sink_vds_min_$code = $&sink_vds"
  meas tran mid_max max v(xdut.xcore.xbank.mid)
  meas tran low_max max v(xdut.xcore.xbank.low)
  meas tran dq_max max v(xdut.xcore.xbank.dq)
  let off_switch = mid_max
  if low_max > off_switch
    let off_switch = low_max
  end
  if dq_max > off_switch
    let off_switch = dq_max
  end
  echo "off_switch_v_$code = $&off_switch"

  wrdata source_{$code}.txt v(source)
  wrdata out_{$code}.txt v(rf_out)
  destroy all
end
.endc
.end
