* bias_settle: bias currents after a band change, 00 to 11 and back, without a tone
.include spice/chotune.spice
.include benches/harness.spice
.param b1=0 b0=0 c1=1 c0=1 tchange=0.2u tback=4.2u

rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune

.control
set num_threads=1

* The input stage's current is read in Ls, and the follower's in the vdd_out
* wire, which feeds nothing else.
save @lbond_vdd_out[i] @l.xdut.xls.lcoil[i]

* 3.5 us after each change, at 1 ns steps at most. At tt a 0.25 ns step gave the
* input stage's times to 0.1 ns (1.335 and 1.356 us) and the follower's within 2 ns.
tran 1n 7.7u 0 1n
wrdata currents.txt @l.xdut.xls.lcoil[i] @lbond_vdd_out[i]
echo end of data >> currents.txt
.endc
.end
