* bias_settle: bias currents after a band change, 00 to 11 and back, without a tone
.include spice/chotune.spice
.include benches/harness.spice
.param b1=0 b0=0 c1=1 c0=1 tchange=0.2u tback=4.2u

rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss chotune

.control
set num_threads=1

* The input stage's current is read in Ls. The core is extracted flat with its
* devices renumbered, so the follower can't be probed by name: its current is
* taken as the chip's supply current less Ld's, which leaves the bias, replicas
* and decoder in it (the follower carries about 3.5 of the 4.2 mA left).
save @lbond_vdd[i] @l.xdut.xld.lcoil[i] @l.xdut.xls.lcoil[i]

* 3.5 us after each change, at 1 ns steps at most. At tt a 0.25 ns step gave the
* input stage's times to 0.1 ns (1.335 and 1.356 us) and the follower's within 2 ns.
tran 1n 7.7u 0 1n
let follower = @lbond_vdd[i] - @l.xdut.xld.lcoil[i]
wrdata currents.txt @l.xdut.xls.lcoil[i] follower
echo end of data >> currents.txt
.endc
.end
