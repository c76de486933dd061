* power: supply power in each pin code, from a transient
.include spice/chotune.spice
.include benches/harness.spice
.param b1=0 b0=0

rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune

.control
set num_threads=1
foreach code 00 01 11 10
  if $code = 00
    alterparam b1=0
    alterparam b0=0
  end
  if $code = 01
    alterparam b1=0
    alterparam b0=1
  end
  if $code = 11
    alterparam b1=1
    alterparam b0=1
  end
  if $code = 10
    alterparam b1=1
    alterparam b0=0
  end
  reset
  save vsupply#branch supply @l.xdut.xls.lcoil[i]
  tran 0.1n 60n

  * the rail's power, the 100 uA reference included
  let power = -i(vsupply) * v(supply) * 1000
  meas tran supply_mw avg power from=30n to=60n
  echo "supply_mw_$code = $&supply_mw"

  * input stage current, through Ls: M1, and M2 where the aux path is on
  meas tran input_a avg @l.xdut.xls.lcoil[i] from=30n to=60n
  let input_ma = input_a * 1000
  echo "input_ma_$code = $&input_ma"
  destroy all
end
echo end of data
.endc
.end
