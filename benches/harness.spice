* Chotune bench harness, from the board supply to the chip's pins
.param lsupply=1n lvss=0.2n lvss_out=0.2n

* board supply, decoupled off chip
vsupply supply 0 {vdd}
rregulator supply regulator_out 0.2
lregulator regulator_out board_vdd 10n
cboard board_vdd board_esl 100n
lboard board_esl board_esr 0.5n
rboard board_esr 0 0.05

* package: vdd bond wire, and several vss downbonds in parallel
lbond_vdd board_vdd bond_vdd {lsupply}
rbond_vdd bond_vdd vdd 0.1
lbond_vss vss bond_vss {lvss}
rbond_vss bond_vss 0 0.05

* The output stage's own supply and ground pins. vdd_out is bonded like vdd,
* so both vdd wires take lsupply; vss_out has downbonds of its own.
lbond_vdd_out board_vdd bond_vdd_out {lsupply}
rbond_vdd_out bond_vdd_out vdd_out 0.1
lbond_vss_out vss_out bond_vss_out {lvss_out}
rbond_vss_out bond_vss_out 0 0.05

* bench reference with its 1 Mohm output resistance, 100 uA unless a row sets iref
.param iref=100u
iref board_vdd ibias {iref}
rref board_vdd ibias 1meg

* band pins at code b1 b0, stepping to c1 c0 at tchange and back to b1 b0 at
* tback, with 1 ns edges (by default never)
.param c1={b1} c0={b0} tchange=1 tback=2
vband0 band0_drive 0 pwl(0 {b0*vdd} {tchange} {b0*vdd} {tchange+1n} {c0*vdd} {tback} {c0*vdd} {tback+1n} {b0*vdd})
rband0 band0_drive band0 1k
vband1 band1_drive 0 pwl(0 {b1*vdd} {tchange} {b1*vdd} {tchange+1n} {c1*vdd} {tback} {c1*vdd} {tback+1n} {b1*vdd})
rband1 band1_drive band1 1k
