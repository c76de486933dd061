# Design notes

## The design as built

Chotune is an inductively degenerated cascode whose input match and drain tank
are retuned by switched transistors, followed by a source follower into 50 ohm.
Everything below the coils is drawn, and every row is judged on the drawn core
extracted flat with its routing (capacitance only), between the lumped coils and
pads, with the package model in the harness.

| block | as built |
|---|---|
| coils (outside the core, Q = 10) | Lg tapped, 1.4 nH from rf_in to lg_m and 2.2 nH from lg_m to lg_b (no mutual coupling modelled); Ls 0.45 nH; Ld 1.4 nH; 80 fF of pad on rf_in and rf_out |
| input stage | M1 64 fingers of 2.5 um at about 5 mA; aux device M2 20 fingers through MS1 (60 fingers) with Caux 0.08 pF (7 um); Mcas 80 fingers, gate at vdd; Cdc 5.0 pF; Rg 46 kohm from vbias; hold resistors RL1 and Rh1; CDI 8.4 pF behind 3 ohm |
| gate switch | C1 0.51 pF (18.5 um) across Lg through MS2 (52 fingers) in 2.4 GHz mode; MS6 (32 fingers) shorts lg_m to lg_b in the 5.2 GHz codes; own 23 kohm gate rppd each; switch node held at vdd/2 when off |
| tank bank | C2 0.86 pF with MS3 (84 fingers); C3 1.63 pF with MS4 (124 fingers); de-Q branch RQ (407 ohm) and CQ 0.30 pF through MS5 (50 fingers) in 5.2 GHz mode; off drains held at vdd/2; CDT 8.4 pF behind 3 ohm |
| output buffer | Msf 70 fingers of 2 um at 3.5 mA from vdd_out, sink Msnk (l = 0.5 um) to vss_out; Cout 6.1 pF; Rout 2.5 ohm rppd into rf_out; CDO1 and CDO2 8.4 pF each behind 3 ohm from vdd_out to vss_out; CK on vss_out; Rjoin 25 ohm from vss to vss_out |
| bias | 100 uA into self-cascoded nmos mirrors, pmos outputs to a stacked M1 and Mcas replica (vbias) and a stacked follower and sink replica (vsink), each through a 49 kohm and 2 pF filter; level shifts RLS1 and RLS2 |
| band decode | band0 and band1 with 122 kohm pull-downs; en_mid from band0, en_low from a skewed NAND of en_mid and band1, and their complements |
| decoupling | four 8.4 pF MIMs each behind 10 ohm in the bias cell, and the decap cell with four 8.4 pF MIMs each behind 3 ohm |

The supply takes 12.6 to 13.4 mW at tt with fixed-seed mismatch (power bench), depending on the pin code and the sample. The locked
rows and where they stand are in the README's results table, and the model is
described under Model below. The sections that follow keep each design failure
with its cause and fix, in the order they were met. Values that a later step
replaced are given with the final one in parentheses.

## Input match

**5.2 GHz real part too low.** With a first sizing of Lg 3.3 nH and Ls 0.2 nH,
S11 at 5.25 GHz reached only -8 dB, with its minimum at 4.2 GHz. About 170 fF
at g1 does not return through Ls (M1's Cgd and Cgb, the off M2, Caux in series
with the junctions at M2's source, the g1 wiring), so gm Ls / C_in came out
small. Ls went to 0.8 nH (now 0.45 nH), M1 to 64 fingers and Lg to 2.85 nH.

**NF at 2.44 GHz of 4.4 to 4.6 dB at ss_hot.** C1 was first tuned for the best
S11 at tt (about 0.70 pF, an Lg boost k of 1.87). The coil and switch loss grow
as k squared, and the cap_cmim wcs corner pulls the centre further down at
ss_hot. C1 was cut to 544 fF (now 0.43 pF) so that the tt match sits high, which gave 3.57 dB
(input-stage deck with a 2 nH and 150 ohm stand-in tank).

**More aux ratio made noise worse.** Raising Caux by 1.45 times, to take more of
the tuning ratio off the Lg boost, raised NF at 2.44 GHz to 4.72 dB, because
the larger C_in cost more gate voltage gain than k squared saved. The aux path
stays at a C_in ratio of 2.36 at tt (2.22 to 2.49 over the corners).

**C_in read with Ls in place moved with frequency.** The ratio read 1.8 to 2.2
depending on the frequency. C_in is now read with src grounded, where it is
flat.

## Integration

**Transconductance well below the first estimate.** We first took about 85 mS
from the source EMF to the tank current at 2.44 GHz, from a C_in of about
500 fF. The
gate overlaps of sg13_lv_nmos are large (about 0.4 fF/um each side), and the
built input stage has about 1 pF in 2.4 and 3.5 GHz modes, so it gives 36 mS
at 2.44 GHz and 34 mS at 5.25 GHz at tt. The tank had been sized for the
first estimate.

**5.2 GHz gain of 8.8 dB at tt.** The de-Q branch, sized for 76 mS, took the
5.2 GHz tank to 117 ohm, and its 156 fF of effective
capacitance put the tank at 4.73 GHz (tank impedance read with a test current
into tank, whole LNA, tt). The branch was redesigned for 374 ohm and about
50 fF in parallel (264 ohm rppd and 0.18 pF in series), and C2 went from
0.74 to 0.66 pF (now 0.84 pF, with Ld at 1.5 nH). The tank then peaked at 5.31, 3.50 and 2.44 GHz with 209, 269
and 178 ohm, and S21 at 5.25 GHz rose to 14.6 dB at tt and 13.7 dB at ss_hot
(schematic, before the package and extraction).

**Bias replica ratio.** With M1 at 64 fingers, the 6-finger replica had to
carry 469 uA instead of 362.5 uA for 5 mA in M1. The pmos output went to 76
fingers (now 78), 475 uA with M1 at about 5.07 mA. The bias, replicas and decoder then
draw about 0.7 mA against a 0.6 mA budget, which we accept to keep M1's
mismatch under 4%. Supply power stayed at 12.2 mW or less against 15 mW (now 13.3 mW at the worst
mismatch sample, with the follower at 3.5 mA).

## Tank and output buffer

**5.2 GHz tank centred at 6.57 GHz.** With Ld = 2 nH (now 1.5 nH) the tank needs about
460 fF at 5.25 GHz, and the fixed loads (cascode drain, follower gate, wiring,
off bank switches) came to about 290 fF. The de-Q branch was made a series RC
(92 ohm and 0.45 pF) that adds about 140 fF as well as the loss, and C2 and C3
were retuned around it.

**Off bank switch at 1.65 V.** With the off drains held at vdd, the tank swing
of a -30 dBm tone at ff_cold rode on 1.32 V and put 1.65 V across MS4 in 3.5 GHz
mode. Each held node now has a second 30.6 kohm rppd to vss, so an off drain
sits at vdd/2 and the worst case fell to 0.98 V (block deck, ideal
transconductor standing in for the input stage).

**S22 of -9.9 dB at 2.44 GHz at ff_cold.** A 3.2 pF Cout and an 80 um follower
left too much reactance in the output. Cout went to 4.1 pF (now 6.1 pF) and the follower to
100 um (now 140 um), which gave -10.3 dB in the same block deck.

## Bias and decoder

**Plain nmos mirror ran 5 to 10% high.** The copy device sat at 0.6 to 0.77 V of
drain against its diode's 0.39 V, so M1 came out at 5.24 mA at ff_cold and the
bias budget went over 0.6 mA. Both sides of the reference mirror are now
self-cascoded stacks, and the copy is within 1%.

**Replica mismatch near 4%.** A 1:20 M1 replica drawn as one instance gave
about 4% sigma on M1's current, most of it from the per-instance spread of
channel length. The replica is 6 fingers as three 2-finger instances at
362.5 uA (now 475 uA, for M1 at 64 fingers), the largest that the 0.6 mA budget allows, and gave 3.7% over seeds
1 to 20 (block deck with a real M1 and Mcas as load).

**Sink replica at the wrong drain voltage.** As a plain diode the Msnk replica
ran at 0.53 to 0.63 V of VDS against the sink's 0.35 V. A 2 kohm rppd between
its gate and drain then held it at 0.34 to 0.41 V, but Msnk itself sees 0.33
to 0.63 V over the corners (vdd less the follower's VGS), so the sink still
ran 5% high at tt and 10% at ff_cold. The replica now copies the output stage:
a replica of Msf (MSFR, gate at vdd) is stacked on the sink replica, so its
drain sits at vdd less a follower VGS, as Msnk's does.

**Mcas replica in triode.** The Mcas replica (MC) on top of the M1 replica saw
0.13 V of VDS at tt and none at ff_cold, because vbias lies at or below M1's
VDS. A level shift now gives both stacked replicas their VDS: 12.5 uA from a
copy of the ibias mirror runs through a 7 kohm rppd (RLS1, RLS2) between the
pmos output and the replica gate. A longer rppd starves the pmos mirror at
ss_cold (0.2 V of VDS at 14 um), so 14 um is the most we can take. The
`replica` record bench gives, at tt, ss_hot, ss_cold and ff_cold, M1 within
+0.2, +0.2, -0.7 and +0.8% of its replica and the sink within 1.0, 0.6, 0.4
and 3.1% of its own (schematic, with the final Ls of 0.45 nH, whose series
resistance drops 2 mV under M1's source). The rest of the spread is the pmos
mirror's own VDS, -3.6 to +2.2%.

## Package and supply

**Oscillation through the supply wire.** With an ideal vdd the LNA met every
row, but 0.5 nH of bond wire in series with vdd gave mu 0.54 at ff_cold in
2.4 GHz mode, and 1 nH cost 2.8 dB of S21 at 2.44 GHz at tt. The 14.8 pF of
decoupling in the bias cell resonated with the wire inside the bands, and
the tank coil, the cascode gate and the follower drain all return to vdd. We
moved to 25 pF of undamped MIM at the three returns (CDI, CDT, CDO) and 34 pF
of damped MIM in the bias cell (four 8.4 pF units, each in series with a
10 ohm rppd). An undamped bulk alone also held mu, but the damped units take
the Q of the wire's resonance down. In the harness the board supply has 0.2
ohm and 10 nH of regulator, 100 nF on the board, then 0.25 to 2 nH and 0.1
ohm of vdd wire, and 0.2 nH and 0.05 ohm of vss wire to the board ground of
the ports.

**Shared ground wire.** The vss wire carries the output's return current as
well as the input loop's, so it couples the output back into the source of
M1. At 0.25 nH the 5.2 GHz mode gave mu 0.93 at 5.77 GHz at ff_cold, with S22
near -7 dB there. A 10 ohm rppd (Rout) between Cout and rf_out damps the
loop: mu then stays at 1.04 or more with 0.25 nH of vss wire and 0.25 to 2 nH
of vdd wire (sp_5g2, ff_cold, schematic), at a cost of about 1 dB of S21. At
0.3 nH with a 2 nH vdd wire mu falls to 0.84, so the package had to hold its
vss wires to 0.25 nH. A 5 ohm Rout did not hold 0.3 nH either (mu 0.92).
The output now has its own pins and Rout is 2.5 ohm, and each ground wire may
reach 0.4 nH (Channels and tolerances).

**Probed die.** With the RF ports referred to the chip's vss pad instead of
the board ground, S22 at ff_cold is -8.4 dB at 2.44 GHz and -8.3 dB at
3.5 GHz (schematic). The other rows hold.

## Output stage

**2.44 GHz gain at ss_hot.** The package left S21 at 2.44 GHz at 11.2 dB at
ss_hot (schematic). Raising the follower from 2.5 to 3.5 mA (70 fingers, with
the sink replica ratio 35) gave 12.2 dB and cost about 1.2 mW. mu at 0.1 GHz
then fell to 1.012, so Cout went from 4.1 to 6.1 pF (mu 1.027 at ff_cold).
Raising M1's current by 10% gave only 0.27 dB and took mu at ff_cold in
5.2 GHz mode below 1 with 0.25 nH of vss wire, so M1 stays at 5 mA. The 10 ohm
Rout then took S21 at 2.44 GHz at ss_hot back to 11.2 dB.

## Re-centring on the extracted cells

**What extraction added.** Drawn, the cells put much more capacitance on the
tank than their schematics. In 5.2 GHz mode at tt (tankc record deck, each
cell alone at 5.25 GHz) the bank reads 345 fF against 192 fF on the
schematic, the input stage's tank port 176 fF against 134 fF and the
follower's gate 156 fF against 108 fF. Most of the bank's share is on the off
switch drains (mid and low, 74 and 85 fF of wiring), in series with C2 and
C3. The input stage's C_in with the aux path off rose by about 118 fF (g1
carries 81 fF of wiring, about 51 fF of it inside the device cells), and the
off MS2 branch leaves 47 fF across Lg against 19 fF on the schematic.

**The 5.2 GHz tank fell to 4.5 GHz.** With Ld at 2 nH the tank peaked at
4.49 GHz in 5.2 GHz mode. The vss wire carries the output's return current,
so the input impedance shows a feature at the tank's resonance, and the
5.25 GHz match could not be centred below it: S11 at 5.25 GHz stayed at -7
to -9 dB for any Lg from 1.8 to 2.85 nH. A weaker de-Q (CQ from 0.18 to
0.05 pF) moved the tank by only 0.03 GHz, since the de-Q branch adds 5 fF,
and it took mu at ff_cold in 5.2 GHz mode below 1. A 4.5 GHz tank with the
de-Q in place gave 7.7 to 9.8 dB at 5.25 GHz at ss_hot. Ld went to 1.5 nH,
which puts the tank at 5.19 GHz (tt), and C2 and C3 grew to 0.84 and 1.54 pF
to put the other two modes at 3.55 and 2.54 GHz at tt (3.43 and 2.44 GHz at
ss_hot). MS4 grew from 100 to 120 fingers to hold the bank's Q at 9.85 at
ss_hot (tank_bank_q row). The tank's resistance at 2.44 GHz at ss_hot fell
from 158 to 113 ohm, about 2.9 dB of gain.

**The input loop.** The first drawn input stage had Caux at 1.03 pF (26 um),
which centred the 3.5 GHz match at 2.7 GHz and left S21 at 2.44 GHz at
ss_hot at 7.9 dB. We swept Lg, Ls, C1 and Caux on the extracted cells, with
the MIM sides made parameters of the extracted netlists (ss_hot, the three sp
benches). Smaller Caux and C1 gave more gain at 2.44 GHz, because the input
capacitance falls and the Lg boost's loss with it, and a smaller Ls gave more
gain and less margin on S11. We took Lg 2.85 nH, Ls 0.45 nH, C1 0.43 pF
(17 um), Caux 0.22 pF (12 um) and CQ 0.18 pF (11 um). On the extracted cells
(before the core was drawn) that gave 11.6, 13.2 and 11.9 dB at 2.44, 3.5 and
5.25 GHz at ss_hot with S11 of -10.0, -15.3 and -9.8 dB, NF of 2.85, 2.53
and 4.23 dB at ss_hot, and mu of 1.04 or more at every corner with the vdd
wire from 0.25 to 2 nH and the vss wire at 0.2 and 0.25 nH.

## Channels and tolerances

The rows at the band centres held, but a review of the drawn core found the
matches and the 5.2 GHz tank off centre, mu below 1 with a long vss wire, and
no tolerance on ibias (R21, R22, R24 and R26 in the design review). Every row
now holds over each whole channel, over the corners of a bond-wire box (vdd
wires 0.25 to 2 nH, each ground wire 0.2 to 0.4 nH) and with ibias at 90 uA.
The figures in the other sections predate this step unless they
say otherwise.

**Supply resonance.** The undamped 8.4 pF MIMs at the three vdd returns
resonated with the bond wires below the bands. With 0.5 nH of vss wire and
0.25 nH of vdd wire, mu at ff_cold fell to -0.78 at 0.71 GHz in 3.5 GHz mode.
3 ohm of rppd in series with each of CDI, CDT and CDO took that case to 0.955.
With the damping in place, S21 at 2.44 GHz at ss_hot is 0.45 dB below the
same core with 0.3 ohm in place of each 3 ohm, and without it mu with a 2 nH
vdd wire and 0.4 nH on each ground wire falls to 0.96 at ff_cold in 3.5 GHz
mode (scratch runs on the extracted core). The package's resonance between
vdd and vss has a Q of about 2.5 to 3.5, not 1. A Q near 1 would need about
3 ohm more in the tank's return loop, which costs gain at 2.44 GHz, and mu
below the bands holds at this Q.

**The loop through the vss wire.** After the damping, mu still fell in band
with a long vss wire (0.73 at 3.97 GHz in 3.5 GHz mode and 0.65 at 5.47 GHz in
5.2 GHz mode, 1 nH of vdd wire, 0.5 nH of vss wire, ff_cold). We drove the
board end of the vss wire with 1 V and read each return. At 3.95 GHz in
3.5 GHz mode the wire carried 29.6 mA, the input loop (Ls) 11.3 mA and the
load current through the follower 47.8 mA. Looking into the chip's vss node
we read -37 + j21 ohm (3.5 GHz mode, 4.0 GHz) and -42 + j4 ohm (5.2 GHz mode,
5.2 GHz), so the node has gain of its own. The loop is common impedance: the
load current flows through the vss wire, which also carries the input loop's
return, so the output drives the source of M1. Referring either RF port to
the chip's vss took mu back to 1.04, which confirms it.

We tried, on the extracted core with edited netlists:

| attempt | result |
|---|---|
| Rout from 10 to 25 ohm | mu 1.01 to 1.06 at 0.4 nH, but S21 at 5.25 GHz at ss_hot fell to 9.8 dB |
| the follower on its own vdd_out and vss_out wires, no join | in-band mu 1.7, but 0.36 to 0.65 at 8.5 to 10 GHz, where the main domain (about 0.7 pF) and the vss wire resonate in series with Q near 8, and 0.72 at 2.58 GHz with CDO undamped |
| a series C and switch for the 5.2 GHz input tuning | the switch's junction capacitance cost gain in the other modes |
| a smaller Lg alone | low-band gain fell |
| Ld fed from a separate vtank node | mu worse |

The fix is the split output with a join: the follower's drain on vdd_out and
its sink on vss_out, each with its own wire, CDO split into two damped MIMs
between vdd_out and vss_out, CK moved to vss_out, and a 25 ohm rppd (Rjoin)
between vss and vss_out that damps the series resonance of the two ground
domains. No capacitor joins two domains, and every bulk and tap stays on
vss. With the load's return off the vss wire, Rout went from 10 to 2.5 ohm.
A decoupling cell (four 8.4 pF MIMs, each behind 3 ohm) added beside the bias
gave 1.4 dB more at 2.44 GHz at ss_hot in a scratch run, as it shunts the
vdd wire closer to the tank.

**The 5.2 GHz mode's own input tuning.** Lg is tapped: 1.4 nH from rf_in to
lg_m, then 2.2 nH to lg_b, and MS6 (32 fingers of 2.5 um, 23 kohm gate feed
from en_mid_b) shorts the second section in the 5.2 GHz codes. The sections
are modelled as two coils without mutual coupling, so a tapped spiral's k
must be put into the model before the coil is drawn. With 1.9 nH in the
5.2 GHz mode the input read 41.8 + j29 ohm at 5.25 GHz (S11 -10 dB); at
1.4 nH S11 at 5.25 GHz is -17.5 dB or better at the four corners. MS6 reads 11.3 ohm at 5.25 GHz at ss_hot
(gate_switch_ron), and NF at 5.35 GHz is 4.58 dB there against 5.0 dB.

**Re-centring.** The real extraction of the new core came out with the
5.2 GHz tank at 4.85 GHz, the 3.5 GHz match null at 3.21 GHz and S21 over
the 5.2 GHz channel at 9.7 dB at ss_hot. We swept the coils and the MIM
sides on the extracted core with the sizes made parameters of the extracted
netlist, and took:

| item | before | after | reason |
|---|---|---|---|
| Lga, Lgb | 1.9, 1.7 nH | 1.4, 2.2 nH | 5.2 GHz match, same total for the other modes |
| CQ, RQ | 10.5 um, 3.8 um long | 14 um, 6 um long | a larger C beside a larger R adds 17 fF to the tank in place of 55 fF for the same damping |
| C2, C3 | 23.2, 32 um | 24, 33 um | the 3.5 and 2.4 GHz tanks back on their centres |
| MS3, MS4 | 80, 120 fingers | 84, 124 fingers | the bank's Q at 2.44 GHz at ss_hot back above 9 (9.18) with the larger C3 |
| Caux | 11 um | 7 um | the 3.5 GHz match null from 3.21 to 3.65 GHz |

Ld stays at 1.4 nH. The 5.2 GHz tank peaks at 4.96 GHz at tt, 5.5%
below the centre against an aim of 3%. Ld at 1.3 nH centres it (5.24 GHz)
but costs about 1 dB at 2.44 GHz at ss_hot, the band with the least gain,
and the 5.2 GHz channel keeps 1.4 dB of margin at ss_hot as it is.

Three layout limits set these sizes. CQ at 15 um or more moves the resistor
banks under the de-Q branch onto the bottom vss strap, which shorted the hold
dividers of mid, low and dq to vss (LVS). C2 at 23.9 um put two via stacks of
the bottom strap 0.2 um apart (V3.b, V4.b), so it is 24 um. MS5 could not be
narrowed to cut its off capacitance without redrawing the de-Q branch, and
MS4 is as wide as C3 allows (a half wider than its MIM runs into the tank
bus).

**Stability margin of the de-Q branch.** RQ 7.5 um long gave mu 0.95 at
ss_cold with 2 nH of vdd wire and 0.4 nH on each ground wire (mu_5g2_supply),
so RQ went to 6 um (least mu from 0.1 GHz 1.031 over the box, set at 0.1 GHz; least mu above 0.5 GHz 1.034 at ss_cold with 2 nH and 0.4 nH wires). The branch costs 0.55 dB at 2.44 GHz and
1.3 dB at 3.5 GHz at ss_hot through MS5's off capacitance, and without it mu
in 5.2 GHz mode falls to 0.94 (scratch runs on the extracted core).

**Operating point at 90 uA.** With RQ at 6 um, sp_5g2 at tt with a 90 uA
reference stalled in dynamic gmin stepping for over ten minutes. A 1e12 ohm
rshunt on every node lets it converge and moves the figures by 0.0002 dB, so
the sign-off configuration sets it for every bench.

**The g1 kick after a band change.** After a change from code 00 to 11, g1
steps down as M2's source falls from vdd/2 to 0 and Caux's charge flows
through Rg. Caux from 11 to 7 um (0.18 to 0.08 pF) cut the step. The input
stage's current now stays within 2% of its steady state from 0.79 to 0.96 us
(bias_settle, four corners) against 1.36 to 1.54 us before. Halving Rg would
shorten it further at a cost of 0.01 to 0.02 dB of NF, and was not needed.

**Where each row stands.** On the extracted core at the four corners
(signoff run signoff/chotune.toml):

| figure | worst at the four corners | where |
|---|---|---|
| S21 over the 2.4 GHz channel | 11.45 dB | ss_hot |
| S21 over the 3.5 GHz channel | 13.48 dB | ss_hot |
| S21 over the 5.2 GHz channel | 11.41 dB | ss_hot |
| S11 over the 2.4, 3.5 and 5.2 GHz channels | -11.29, -10.91, -15.65 dB | ff_cold |
| NF at the channel edges | 3.84 dB (2.4835 GHz), 2.55 dB (3.6 GHz), 4.58 dB (5.35 GHz) | ss_hot |
| least mu above 0.5 GHz, default wires | 1.50, 1.50, 1.46 | ff_cold |
| least mu above 0.5 GHz over the wire box | 1.49, 1.04, 1.03 | ff_cold, ff_cold, ss_cold (2 nH, 0.4 nH) |
| S11 at the centres over the wire box | -9.89, -10.14, -12.77 dB | ff_cold |
| S21 over the channels at 90 uA | 10.91, 12.96, 10.81 dB | ss_hot |
| supply power at 110 uA | 14.17 mW at tt (16.05 mW at ff_cold, recorded) | |
| bias settling after a band change | 0.96 us | ss_cold |

At tt the 2.4 GHz tank peaks at 2.47 GHz and its match null sits at 2.50 GHz,
and the 3.5 GHz tank at 3.46 GHz, all within 3% of the centre. The 3.5 GHz
null (3.65 GHz) and the 5.2 GHz null (5.59 GHz) sit 4.3% and 6.5% high, but
both matches are broad, and the 5.2 GHz tank sits 5.5% low. Every S21 and
S11 channel row keeps at least 1.4 dB of margin at ss_hot and ff_cold; NF at
5.35 GHz keeps 0.42 dB and at 2.4835 GHz 0.66 dB. For the 5.2 GHz tank we
tried Ld at 1.3 nH (peak 5.24 GHz, about 1 dB less at 2.44 GHz at ss_hot),
Ld at 1.35 nH (5.15 GHz, 0.45 dB less) and a longer RQ (7.5 to 11.5 um moved
the peak by 0.02 GHz and cost mu). These aims stay on signoff/pending.

The Cin window of the input stage's own row followed Caux: the re-centred LNA
keeps S11 over the 3.5 GHz channel at or below -10 dB at the four corners for
Caux from 6 to 9 um (10 um gives -9.7 dB at ss_hot), and the cell's C_in
ratio at those ends, 1.078 (6 um, ff_cold) and 1.170 (9 um, ss_hot), is the
new window.

## Extraction, before and after

The figures below are at the sizes before Channels and tolerances. "Schematic" is the six leaf
schematics under the hand-written core, with no wiring at all. "Extracted"
is the drawn core extracted flat (capacitance only), with its routing. Both
run the same benches with the package model.

| bench, corner | schematic S21 / S11 | extracted S21 / S11 |
|---|---|---|
| sp_2g4, ss_hot (2.44 GHz) | 12.15 / -7.90 dB | 11.59 / -9.95 dB |
| sp_2g4, ff_cold | 13.21 / -7.35 dB | 13.85 / -9.93 dB |
| sp_3g5, ss_hot (3.5 GHz) | 13.32 / -16.37 dB | 12.99 / -14.48 dB |
| sp_3g5, ff_cold | 14.25 / -18.05 dB | 16.65 / -17.98 dB |
| sp_5g2, ss_hot (5.25 GHz) | 10.08 / -15.60 dB | 11.38 / -9.27 dB |
| sp_5g2, ff_cold | 11.72 / -13.99 dB | 13.49 / -12.01 dB |

The design is centred on the extraction, so the schematic alone misses S11 at
2.44 GHz: without the wiring the 2.4 GHz input loop sits high. The extraction
puts 79.6 fF of wiring on lg_b (30.5 fF of it the bottom plate of Cdc, 3.2 fF
added by the core's routing), 81.0 fF on g1, 154.1 fF on tank (30.3 fF from
the core's routing, the rest inside the input stage, bank and follower) and
46.0 fF on the switch node sw of MS2 (`signoff extract` of chotune_core,
sums of the extracted capacitors on each net). The routing between the cells
adds about 305 fF in all, most of it on the enable lines, vsink and vbias,
where it does no harm.

## Gate resistance and the device model

Every RF transistor is the plain sg13_lv_nmos cell, drawn with each finger
contacted at both ends. The plain model is fitted to that cell, with the
gate resistance left to the layout. By hand, a finger of width W and length L
contacted at both ends shows Rsh W / (12 L) of distributed poly, and each end
a contact of about 15 ohm. With 7 ohm/sq of silicided poly, a 2.5 um finger
gives 11 ohm plus 7.5 ohm of contacts, so M1 (64 fingers) has 0.29 ohm, M2
(20) 0.93 ohm, Mcas (80) 0.23 ohm, MS1 (60) 0.31 ohm, MS2 (52) 0.36 ohm, MS3
(80) 0.23 ohm, MS4 (100) 0.19 ohm, MS5 (50) 0.37 ohm and Msf (70 of 2 um)
0.24 ohm. The switch gates sit behind 20 kohm or more of rppd anyway.

| ss_hot, schematic | plain model | with the gate resistances | rfmode=1 |
|---|---|---|---|
| S21 at 5.25 GHz (sp_5g2) | 14.13 dB | 14.13 dB | 8.94 dB |
| NF at 5.25 GHz (noise_5g2) | 2.90 dB | 2.91 dB | 6.40 dB |
| S21 at 2.44 GHz (sp_2g4) | 12.26 dB | 12.26 dB | 10.95 dB |
| NF at 2.44 GHz (noise_2g4) | 3.70 dB | 3.71 dB | 5.74 dB |

These runs were made before Rout was added. rfmode=1 selects the RF model,
which adds a fixed 40 ohm of gate resistance per device whatever its finger
count, about 0.48 um more charge width per finger and a substrate network.
It describes a few-finger RF test structure, not a 64-finger device with
both gate ends contacted, so we keep the plain model and let extraction add
the layout's capacitance.

## Wire resistance

Every row runs on a capacitance-only extraction. Each cell's own bench was run
once at ss_hot with `parasitics = "rc"` as well, to check that the straps are
sized for their current.

| cell bench, ss_hot | "c" | "rc" |
|---|---|---|
| input stage, M1 + M2 + MS1 current, 5.2 GHz mode (vbias 0.68 V) | 4.935 mA | 4.824 mA (-2.3%) |
| input stage, the same in 3.5 GHz mode | 6.252 mA | 6.103 mA (-2.4%) |
| output_buffer_gain, follower current | 3.280 mA | 3.226 mA (-1.7%) |
| output_buffer_gain, gain into 50 ohm | -7.64 dB | -7.95 dB |
| gate_switch_ron, on branch at 2.44 GHz | 7.71 ohm | 8.88 ohm |
| tank_bank_q, bank Q at 2.44 GHz (MS4 at 100 fingers) | 8.77 | 7.32 |

In the input stage most of the source resistance is in the device cell's own
diffusion contacts (17 ohm each in Magic) and single vias (9 ohm a cut), so
widening the TopMetal1 strap moved the drop only from 2.7 to 2.6%. Via1 now
runs along all of M1's source stripes, with three via2 cuts on each. In the
follower, about 0.19 of the 0.31 dB is in Rout's two contact heads, which
Magic extracts at about 1 ohm each. The switch and bank figures show that
wire resistance in the drawn switches is not small next to their channel, so
the capacitance-only rows are optimistic on the bank's Q and MS2's loss by
about that much.

## Blocker

A -10 dBm tone at each band centre (the function bench with 200 mV of EMF)
drives the LNA into compression, and the tank swings about 1 V around vdd.
The kit's safe operating area is 1.6 V between any two terminals, bulk
included. We made three attempts, each at ff_cold on the schematic.

1. Off switch nodes at vdd/2 (RL1 and Rl2 added beside Rh1 and Rh2). The
   switches stay at or below 1.67 V (MS4 in 3.5 GHz mode), but the tank
   reaches 2.48 V above the substrate, across Mcas's drain and bulk and
   Msf's gate and bulk, and Mcas sees 1.73 V from drain to source.
2. The tank fed through 40 ohm, decoupled, which lowers its DC level by
   about 0.25 V. The largest voltage fell to 2.06 V, but the -30 dBm gain
   fell by 2.2 dB and the sink's headroom at ss_cold to 0.10 V.
3. A diode-connected pmos from the tank to vdd (80 um) as a clamp. The
   largest voltage fell to 2.12 V, and the clamp's capacitance moved the
   5.2 GHz tank.

The tank sits at vdd, up to 1.32 V, so it can swing only 0.28 V before its
drain-to-bulk voltage passes 1.6 V. The function bench at ff_cold reaches
1.60 V at -22 dBm (50 mV of EMF), in 3.5 GHz mode. No clamp that starts 0.28 V above vdd exists among
junctions and thresholds, so the blocker row is out of reach in this
topology and stays on the pending list with its best figure. On the
extracted core at tt the largest voltage is 2.23 V (Mcas drain to bulk, in
3.5 GHz mode).

## Model

The model bench fits a biquad per pin code to |S21| within 10% of the band
centre. 1/|S21|^2 of a bandpass biquad is linear in 1, (f/fc)^2 and (fc/f)^2, so
the fit is one linear least-squares solve. The 5.2 GHz response peaks at 4.96 GHz
at tt, below its band centre, so that mode's fit reads 0.14 dB low at 5.25 GHz,
and with the sampled biquad the model's S21 lies within 0.19 to 0.22 dB of the
transistors' at every band centre and corner (model bench, extracted core).

**IIP3 of +20 dBm from the input devices' cubic.** The DC sweep of the input
devices (gate forced, drain current read through Ld) gives a3 of only
-2.7 mA/V^3 at tt, because the bias of 0.64 V sits close to where a3 changes
sign, so the cubic alone put IIP3 at 20 dBm. The transistors' own two-tone test
(two_tone record, 2.43 and 2.45 GHz at -35 dBm a tone, below compression) gives
-6.9 dBm at tt and -6.3 dBm at ss_hot. Two effects were missing. The first is
second-order mixing: a2 is 0.136 A/V^2, and the products at the difference and
at twice the centre return to vgs through the source and gate networks. The bench
reads that closed-loop transimpedance from AC runs with a current injected
across the input devices (0.75 ohm at 20 MHz and 6.0 ohm at 4.88 GHz), which
took the input side to +4.7 dBm. The second, and the larger, is the follower. A
DC sweep of the tank voltage with the follower driving its load through Rout
gives a gain of 0.497 and b3 of -0.19 V/V^3, which alone gives -4.5 dBm referred
to the input. With both cubics the model reads -5.0 dBm at tt (on a build of
the fit without noise, because the seeded noise moved the reading by 0.3 dB),
2 dB above the transistors. A review found that the input devices alone make 3 to
4 dB more IM3 in a transistor run than the model gives them, and that the formula
leaves out the loop factor at the tone, worth 1.75 dB the other way (design
review, M3). The rest of the gap is not traced. The follower's swing at RF
(Cout and its gate capacitance) and the cascode under the tank's swing are not in
the quasi-static sweeps.

**Model folding back above -15 dBm.** A cubic x + c x^3 with c negative turns
over at x = sqrt(-1 / (3 c)) and then falls, so in the first model the output at
-5 and 0 dBm a tone was lower than at -15 dBm. Both cubics now hold their input
at the turning point, and the output saturates. The model's two-tone sweep at tt
(iip3_sweep at 2.43 and 2.45 GHz, on the build with noise, before the bench
read IIP3 without it) then gave:

| tone (dBm) | fundamental out (dBm) | IM3 out (dBm) | IIP3 read (dBm) |
|---|---|---|---|
| -40 | -26.3 | -91.6 | -7.4 |
| -35 | -21.4 | -80.8 | -5.3 |
| -30 | -16.4 | -66.4 | -5.0 |
| -25 | -11.6 | -51.6 | -5.0 |
| -20 | -7.2 | -36.8 | -5.2 |
| -15 | -4.1 | -22.9 | -5.6 |
| -10 | -2.9 | -15.8 | -3.6 |
| -5 | -2.6 | -13.4 | 0.3 |
| 0 | -2.5 | -12.7 | 4.8 |

From -35 to -20 dBm the products rise 3 dB for each dB and IIP3 reads -5.0 to
-5.3 dBm. At -40 dBm the products come within 10 dB of the model's noise in a
1 MHz bin, and above -15 dBm the output saturates near -2.5 dBm, so neither end
reads an intercept. `make records` now runs the sweep on the noiseless build.

**Band change.** The band change records step the band pins (1 ns edges through
1 kohm) under a -30 dBm tone at the new band's centre and hold the output's
amplitude, in windows of 10 cycles, to its steady state from 3 us after the step.
From 5.2 to 2.4 GHz mode at 2.44 GHz the output stays within 1 dB of it from
32.8 ns at tt (band_change_2g4 record, extracted core), while the amplitude still
rises 0.6 dB from 100 ns to 3 us as the input stage's current settles. From 2.4 to
5.2 GHz mode at 5.25 GHz the output settled in 15.2 ns at tt, ss_hot and ff_cold
and 11.4 ns at ss_cold against the window ending 80 ns after the step; that
direction has not yet been run to 3 us (about an hour a corner). The switch gates
behind their 23 kohm rppd set the first nanoseconds. Without a tone, the input
stage's current stays within 2% of its steady state from 1.2 to 1.5 us after a
change from code 00 to 11 and back, and the rest of the supply current within
20 ns (bias_settle bench).

## Planted faults

Each planted fault is a patch in tests/faults that signoff applies to a copy,
rebuilds with `make netlists layout` and runs against one locked row at every
corner. A circuit slip must be made in the schematic and the layout alike,
because the rows simulate the extracted layout.

| fault | slip | row it fails | what else it moves |
|---|---|---|---|
| ms2_enable_swapped | MS2's gate feed and switch-node hold swapped between en_low and en_low_b | s11_5g25 | the Lg capacitor closes in every code but 2.4 GHz mode |
| c2_at_c3_size | C2 left at C3's size (32.0 um, 1.54 pF) after the branch was copied | s21_3g5 (6.73 dB at tt, 3.87 dB at ss_hot) | the model's fitted 3.5 GHz centre falls from 3.465 to 3.038 GHz at tt (3.358 to 3.010 GHz at ss_hot), and the 2.4 GHz centre from 2.507 to 2.270 GHz |
| lg_b_port_on_cdc_top | lg_b port painted on Cdc's top plate in the input stage's layout | LVS of input_stage | |

The figures of c2_at_c3_size come from one run of the patched copy
(`signoff sim signoff/chotune.toml model sp_3g5 --corner tt,ss_hot`), outside CI.
A first try left C3 at C2's size instead, but the tank bank's layout script stops
on it, because MS4's halves are wider than a 23.7 um MIM.

## Band decode

**Two thresholds on band0.** en_mid came from band0 through two inverters and
en_low from a NAND of band0 and band1, so a band0 between the two thresholds
gave en_low without en_mid (S11 at 2.44 GHz of -3.4 to -4.1 dB). The NAND now
takes en_mid, and en_mid_b is en_mid inverted. A plain NAND still let en_low
lead en_mid by 0.5 V in a slow ramp, so its nmos pair is weak (1/1 um) and its
pmos pair strong (4 um). In the decode bench (DC sweep of band0) en_mid is at
0.70, 0.68, 0.67 and 0.66 of vdd (tt, ss_hot, ss_cold, ff_cold) or higher
wherever en_low is above half the supply.

## Recorded runs

These were read before the re-centring of Channels and tolerances and were not
rerun since.

| run | figure | value |
|---|---|---|
| sp_2g4 at ss_hot, extracted core | S21, S11 at 2.44 GHz | 11.59 dB, -9.95 dB |
| noise_2g4 at ss_hot, extracted core | NF at 2.44 GHz | 2.79 dB |
| noise_2g4 at ss_hot, extracted core | largest contributors (share of input-referred noise) | Lg series loss 17.3%, the 50 ohm load 8.3%, Lg parallel loss 8.1%, Ld series loss 4.7% |
| switch_ms2 at ss_hot, schematic | MS2 on-resistance at DC | 6.97 ohm (budget 8) |
| switch_ms2 at ss_hot, schematic | on branch series resistance at 2.44 GHz, C1 included | 7.65 ohm |
| switch_ms2 at ss_hot, schematic | capacitance left across Lg by the off branch at 5.25 GHz | 19 fF (46 fF as drawn, gate_switch_ron) |
| thermal_noise at tt, schematic | noise temperature of a 45.8 kohm rppd and of the Lg coil loss | 300.15 K, 300.15 K |
| thermal_noise at ss_hot, schematic | the same at 85 C | 358.15 K, 358.15 K |

The extracted core lists each finger of a transistor as a device of its own,
so the contributor list names no whole transistor: M1's 64 fingers share its
noise, each under 2.3%. The records run with `signoff sim signoff/chotune.toml
BENCH --corner CORNER` (extracted) or `signoff sim benches/records.toml BENCH
--corner CORNER --schematic`.

## Shared switch gate feeds

A first sizing put the switch gate resistors in band_decode, one per enable
line, so that MS2 and MS4 (and MS1 and MS3) shared a gate net that floats at
RF. We built each switch with its own gate rppd from the start. To see what the
shared feed would have cost, the netlists were patched once outside CI (one
23 kohm rppd per line in the core, the switch gates tied to it) and the 5.2 GHz
code was swept. S11 at 5.25 GHz rose from -19.6 to -9.5 dB at tt and from
-22.4 to -9.6 dB at ff_cold, and S21 fell by 3.2 to 3.4 dB, because the tank
reaches Lg through C3 and the two off gates. mu stayed at its 0.1 GHz floor.

## Corner crossings

`make crossings` runs every bench of signoff/chotune.toml at five more corners
outside CI: ss at 1.32 V and -40 C (ss_cold_high), ff at 1.08 V and 85 C
(ff_hot_low), both with typical resistors, capacitors and HBTs, and passives
crossed against transistors (ss with cap bcs, ff with cap wcs, ss with res bcs
and cap wcs). On the re-centred core the S-parameter and noise benches ran
there, with every row's wire box and 90 uA case (`signoff sim
benches/crossings.toml` with those seven benches); the
transient benches (function, power, bias_settle) and the model bench were
not rerun at the crossings. The tightest cases were:

| row | figure | crossing | four-corner worst |
|---|---|---|---|
| mu over the wire box, 5.2 GHz mode | 0.998 (missed, typical passives) | ss_cold_high, 2 nH, 0.4 nH, 0.4 nH | 1.031 |
| S21 over the 5.2 GHz channel at 90 uA | 10.10 dB | ss with res bcs and cap wcs | 10.81 dB (ss_hot) |
| S11 over the 3.5 GHz channel | -9.67 dB | ss with cap bcs | -10.91 dB (ff_cold) |
| S11 at 3.5 GHz over the wire box | -9.33 dB | ss with cap bcs | -10.14 dB (ff_cold) |
| S21 over the 5.2 GHz channel | 10.70 dB | ss with res bcs and cap wcs | 11.41 dB (ss_hot) |
| NF at 5.35 GHz | 4.68 dB | ss with res bcs and cap wcs | 4.58 dB (ss_hot) |
| S21 over the 2.4 GHz channel at 90 uA | 11.00 dB | ss with res bcs and cap wcs | 10.91 dB (ss_hot) |

Every other row of those benches held. The mu case is not mended; with the ss
corners' wcs passives at 1.32 V and -40 C the 5.2 GHz codes fall further below
1, and signoff/pending gives those figures. With typical passives RQ at 5 um
takes the case to about 1.05, but costs about 0.6 dB over the 5.2 GHz channel,
which the 90 uA case at the res bcs crossing (10.10 dB) cannot give. S22 at
2.44 GHz (stretch) read -8.58 dB at ss with cap bcs. Before the re-centring,
the same run on the earlier core had its thinnest case at S11 at 2.44 GHz with
ss and cap bcs (-8.22 dB); it now reads -12.33 dB there.

The crossing column comes from the core before the wide-metal spacing fix
below; the last column is the present signoff run, in which the four-corner
worst of these rows moved by 0.007 dB or less. On the present core the mu case
reads 0.996 (signoff/pending).

## Wide-metal spacing

**Metal3 halves 0.21 um apart over the follower and its sink.** The Metal3
over each stripe row of Msf and Msnk was split 0.105 um either side of the
centre line, at the plain Metal3 space. Both halves are wider than 0.39 um and
run side by side across the whole device, which needs 0.24 um (M3.e). The
halves and the stripes' via2 now start 0.12 um off the centre line, and a
Metal2 patch lengthens each stripe by 0.02 um so that it still ends 0.05 um
past the outer cut (V2.c1); every stripe keeps two cuts.

**Middle spine 0.365 um from CQ's bottom plate.** In tank_bank the vss spine
between bank_low and the de-Q branch ran on Metal5 0.365 um from CQ's bottom
plate for 15.2 um. Both are wider than 10 um, which needs 0.6 um (M5.f). The
spine's Metal5 now stops 0.6 um short of the plate; its Metal3 and Metal4
keep their width. chotune_core places both cells and had the same three
places.

signoff's drc reported none of them, and neither did the kit's deck run on its
own on the built GDS (run_drc.py, deep and flat modes): its M3.e and M5.f
checks found nothing on output_buffer and tank_bank before the change. A
wide-line space check outside the repository (KLayout, Metal2 to Metal5, rules
Mn.e and Mn.f) found the six places before the change and none after, on all
eight drawn cells. It is not part of CI.

## Simulator traps

**Resistor temp acts as an offset.** ngspice 45 took `temp=16.85` on a resistor
as 16.85 K above the circuit temperature, not as 290 K. The noise benches make
the source resistor noiseless and add its 290 K noise in the figure instead.

**OSDI noise parts are mislabelled.** In the per-device noise summary the parts
of a PSP device (idid, igig and so on) come out shifted by one name, and one of
them equals the whole device's output noise. noise_top.tcl reads whole devices
only, and the deck sets sqrnoise so that the values are powers.

**A one-point noise sweep gives scalars.** `onoise_spectrum[0]` fails on a
one-point sweep, so the noise benches sweep two points and read the first.
