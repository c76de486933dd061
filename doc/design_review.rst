Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below came with a failing case worked
through the plan's own numbers. The fix went into the plan before any block was
designed, and no limit was eased. Two later cases (S1, S2) came from a second
reading of the plan and were taken along with the first build. R10 to R19 came
from a review of the first build by simulation, and P1 to P5 from a reading of
the package model and supply decoupling by a reviewer who had only the
specification and that change. M1 to M8 came from a reviewer who had the
specification and the model change alone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Switches sized at ss_cold lose gain at ss_hot, where their on-resistance
       is 1.5 to 2 times higher (mobility loss wins over the lower threshold at
       about 0.5 V of overdrive). S21 at 2.44 GHz came out at 8.5 to 10.3 dB.
     - high
     - Every switch budget is stated at ss_hot with cap wcs. The target is
       17 dB at 2.44 GHz at typical, M1 runs 5 mA, and the aux path takes
       more of the tuning ratio so that the Lg boost stays near 1.85.
     - rows s21_2g44, nf_2g44 and function_corners at ss_hot; sp_2g4 and
       noise_2g4 at ss_hot recorded in the design notes
   * - R2
     - The noise table was mis-scaled (MS1's term does not fall with
       frequency, channel noise was halved, the output stage and the 85 C
       resistors were left out). Recomputed, NF at 2.44 GHz reached 4.8 to
       5.5 dB at ss_hot.
     - high
     - The noise table was redone at ss_hot with every term, gain and gm were
       raised, and MS1 is held to 10 ohm at ss_hot.
     - nf_2g44 at ss_hot; the noise benches log their largest contributors
   * - R3
     - A follower at 4 mA and 20 mS needs 0.9 to 1.05 V of VGS at ss, which
       drives its sink into triode.
     - high
     - Follower at 2.5 mA, VGS at most 0.78 V at ss_cold, sink at least
       0.25 V.
     - function_corners at ss_cold and ss_hot; the function bench prints the
       sink's least drain voltage (sink_vds_min_v)
   * - R4
     - The 5.2 GHz loop was centred without the off MS2 branch, which raises
       Lg by about 1.45 times at 5.25 GHz. With the Cdc plate extracted, S11
       at 5.25 GHz fell to -7.0 to -8.4 dB.
     - medium
     - Switch gates are fed through rppd so that an off MS2 leaves at most
       40 fF across Lg, and the 5.2 GHz loop is centred from a 5.25 GHz
       simulation of the off switch with the plate and wiring loads in place.
     - s11_5g25 at every corner (later on the extracted core)
   * - R5
     - A fixed de-Q resistor cost 0.7 to 2.6 dB at 2.44 GHz. Without one, the
       function tone at ff_cold swings the off bank drains above 1.5 V.
     - medium
     - The de-Q is a branch switched on by en_mid_b, so it loads the 5.2 GHz
       codes only.
     - s21_2g44 at tt and ss_hot; the function bench prints the largest
       voltage across an off bank switch (off_switch_v_max)
   * - R6
     - The M1 replica ran at VDS = VGS (about 0.7 V) while M1 sees about
       0.34 V, so DIBL moved M1's current by about 4% at the ss corners.
     - medium
     - A replica of Mcas is stacked on the M1 replica, and the sink
       reference matches its VDS the same way.
     - supply_power; s21 rows at the ss corners
   * - R7
     - A 1:40 replica gives about 7% sigma on M1's current, about 0.35 dB of
       sigma on S21.
     - medium
     - M1's current sigma is held to 4%, and 0.5 dB of mismatch is kept in
       the S21 budget.
     - s21_2g44_mismatch (10 samples) and supply_power (20 samples) at tt
   * - R8
     - Cdc has no low-impedance side, so about 30 fF of bottom plate lands on
       lg_b or g1.
     - low
     - The plate goes on lg_b with no metal beneath it, and 30 fF is carried
       there as an estimated load. Cout's plate is on rf_out.
     - s11_5g25 (later on the extracted input stage)
   * - R9
     - At 0.1 GHz mu is about 1/abs(S22), near 1.01 to 1.02, because the
       output is reactive behind Cout.
     - low
     - The sp benches print mu_low_freq, Cout is at least 3 pF, and the
       follower's output resistance stays positive.
     - mu rows at every corner
   * - S1
     - Rows run on six extracted cells joined by ideal wires. Routing between
       cells (20 fF on lg_b moves the 5.25 GHz centre by about 4%) and
       coupling between the tank and lg_b wires are missing.
     - medium
     - Until chotune_core is drawn and extracted whole, the nets between
       cells carry estimated routing loads in chotune_core, and the core's
       layout stands on the pending list.
     - closed: the core is drawn (layout/chotune_core.tcl) and every row
       runs on its flat extraction
   * - S2
     - Gate feed resistors inside band_decode tie the gates of MS2 and MS4
       (and of MS1 and MS3) into one net that floats at RF. In 5.2 GHz mode
       the tank couples through C3 and the two off switches onto Lg, about
       11 mS of feedback against the source's 20 mS.
     - high
     - band_decode drives the enable lines at low impedance, with a MIM on
       each line. Every switch has its own gate rppd of at least 10 kohm in
       the cell that holds it, so no two switch gates share a floating net.
       Patched back to shared feeds once, the 5.2 GHz code's S11 at
       5.25 GHz rose from -19.6 to -9.5 dB (tt).
     - s11_5g25, mu_5g2 and mu_5g2_alt on the whole LNA
   * - R10
     - Every bench fed vdd from an ideal source. With 0.5 nH of bond wire in
       series with vdd, sp_2g4 at ff_cold gave a least mu of 0.54 and S21 at
       2.44 GHz of 3.3 dB, because 14.7 pF of on-chip decoupling resonated
       with the wire near 1.9 GHz.
     - high
     - The harness feeds the chip through a package: vdd through 1 nH and
       0.1 ohm from a board supply (0.2 ohm and 10 nH of regulator, 100 nF
       on the board), vss through 0.2 nH and 0.05 ohm to the board ground
       of the ports and sources. Three undamped 8.4 pF MIMs sit at the
       returns (CDI at the cascode gate, CDT at Ld's return, CDO at the
       follower drain), and four 8.4 pF MIMs, each with its own 10 ohm rppd,
       damp the wire's resonance from the bias cell.
     - every row with the package in the harness; own rows mu_2g4_supply,
       mu_3g5_supply, mu_5g2_supply and mu_5g2_alt_supply (vdd wire 0.25
       to 2 nH, vss wire 0.2 and 0.25 nH)
   * - R11
     - Every RF device ran the plain sg13_lv_nmos model. With rfmode=1, S21
       at 5.25 GHz at ss_hot fell from 13.7 to 8.5 dB and NF at 5.25 GHz
       rose from 2.9 to 6.3 dB.
     - high
     - The plain sg13_lv_nmos cell is drawn, with every finger contacted at
       both ends (topc and botc of the generator). The drawn gate
       resistance, estimated by hand at 0.2 to 0.9 ohm per device, changes
       S21 and NF by under 0.02 dB. rfmode=1 adds a fixed 40 ohm per device
       whatever its finger count, which does not describe these devices.
     - design notes, gate resistance; rows on the extracted cells
   * - R12
     - Extraction margin: at ss_hot S11 at 5.25 GHz failed after about
       105 fF on lg_b or 115 fF on g1, and 40 fF on each of g1, lg_b, tank
       and sw left S21 at 2.44 GHz 0.6 dB above its limit.
     - medium
     - The drawn cells put far more on the tank than that (the 5.2 GHz
       tank fell to 4.5 GHz), so the design was centred again on the
       extracted cells: Ld 1.5 nH, Ls 0.45 nH, C1 0.43 pF, Caux 0.22 pF,
       C2 0.84 pF, C3 1.54 pF and a larger MS4. On the extracted core S21
       at 2.44 GHz at ss_hot is 11.59 dB, 1.59 dB above its limit, short of
       the 2 dB aimed at; the design notes say where the gain went.
     - every row on the extracted core; the crossings on the extracted
       core
   * - R13
     - The off MS1 and MS2 held their drains at the full vdd and were not
       measured. MS2 reached 1.62 V at -5 dBm at ff_cold.
     - medium
     - A second rppd to vss (RL1, Rl2) holds each off node at vdd/2, and
       the function bench measures all five switches. A -10 dBm tone still
       puts 2.48 V between the tank and the substrate (Mcas drain to bulk,
       Msf gate to bulk) at ff_cold, because the tank sits at vdd. Three
       attempts are recorded in the design notes.
     - function bench off_switch_v_max; own row blocker_device_voltage,
       unmet and listed in signoff/pending
   * - R14
     - band0 was resolved at two thresholds. At band0 = 0.6 V with band1
       high, en_low was high while en_mid was low, and S11 at 2.44 GHz was
       -3.4 to -4.1 dB.
     - low
     - The NAND takes en_mid instead of band0, and its nmos stack is weak,
       so en_low follows en_mid. en_mid_b is taken from en_mid.
     - own row decode_mid_level (en_mid at 0.66 to 0.70 of vdd or more
       wherever en_low is above half the supply; 0 before the fix)
   * - R15
     - The sink replica ran at 0.34 to 0.41 V of VDS while Msnk saw 0.33 to
       0.63 V, and the Mcas replica was in triode at tt.
     - low
     - A replica of Msf (gate at vdd) is stacked on the sink replica, and
       12.5 uA through a 7 kohm rppd gives each stacked replica its VDS.
     - record bench replica (M1 within 2.5 % and the sink within 3.1 % of
       their replicas at the four corners); power bench input_ma
   * - R16
     - The function bench's 50 steps a cycle read the gain about 0.27 dB
       low.
     - low
     - 200 steps a cycle.
     - function_typical, function_corners
   * - R17
     - The noise benches count the 50 ohm load's own noise, which reads them
       above the standard definition.
     - low
     - Kept, and said in the README and the noise benches. The locked rows'
       text cannot be edited in the project.
     - nf_2g44, nf_3g5, nf_5g25
   * - R18
     - Garbled input passed the measurements (a number cut short, a sweep
       ending at 6 GHz, a hex number, 1e999, skipped noise lines).
     - medium
     - Numbers are read only in the writer's format, sweeps must span their
       range and point count, waveforms must reach their stop time,
       non-finite values and unparsed lines fail.
     - tests/meas (102 cases)
   * - R19
     - The six schematics joined their devices by labels only, estimated
       wire loads sat in the leaf cells as ideal capacitors, and the
       documents referred to a plan the project does not hold.
     - medium
     - Each schematic is drawn by stage under short headings, with its
       devices joined by wires. A drawn cell's schematic holds no ideal
       capacitor, and its extraction supplies the wiring. The documents
       give figures.
     - sorted device lines of each netlist identical before and after the
       rewiring; LVS of each drawn cell
   * - P1
     - At ss, -40 C and 1.32 V with a 2 nH vdd wire, the fourth pin code
       gave mu 0.9997 at 5.84 GHz.
     - high
     - Fixed with P2 on the core of that build: mu read 1.06 there, with
       typical passives. The present core's case is R36.
     - make crossings, sp_5g2 and sp_5g2_alt at ss_cold_high
   * - P2
     - The 0.2 nH vss wire is shared by the input and output returns. At
       0.25 nH, the 5.2 GHz mode gave mu 0.93 at 5.77 GHz (ff_cold).
     - high
     - A 10 ohm rppd (Rout) between Cout and rf_out. mu then holds to
       0.25 nH of vss wire with 0.25 to 2 nH of vdd wire. At 0.3 nH with a
       2 nH vdd wire mu falls to 0.84, so the package must hold the vss
       wires to 0.25 nH.
     - own rows mu_*_supply at 0.2 and 0.25 nH
   * - P3
     - The RF ports return through the vss wire. With the ports referred to
       the chip's vss pad, as on a probed die, S22 is -8.4 dB at 2.44 GHz
       and -8.3 dB at 3.5 GHz at ff_cold.
     - medium
     - None in the circuit. The harness models the packaged part, with the
       ports on the board ground. The probed-die S22 is recorded and listed
       as missed.
     - own pending item s22_probed_die
   * - P4
     - The damped bulk in the bias cell carries about half of the tank's RF
       current at 2.44 GHz, so rail inductance to the bias cell costs gain
       (1.2 dB with 0.1 nH and 0.3 ohm).
     - medium
     - The core places the bias cell, with its decoupling along its top
       edge, directly under the tank bank and the follower, whose vss meets
       it on short, wide metal. Their vdd reaches it through about 100 um
       of TopMetal1. Rail inductance is not extracted, so this stays an
       estimate.
     - the rows on the extracted core (capacitance only)
   * - P5
     - The regulator was a flat 0.2 ohm, and the quoted figures did not
       match the netlists.
     - low
     - 10 nH of regulator inductance in the harness, and every figure is
       regenerated from the netlists.
     - every row
   * - M1
     - The transistors' two-tone IIP3 of -7.8 dBm at tt was read at -25 dBm a
       tone, 0.4 dB into compression, and the -15 dBm reading was 3.5 dB
       compressed. At -35 dBm a tone the same deck gives -6.93 dBm.
     - medium
     - The records run at -35 and -25 dBm a tone, and the documents compare
       the model with the -35 dBm reading.
     - two_tone record (make records)
   * - M2
     - The bench's two-tone reading carried 0.3 dB of the model's seeded
       noise (-5.275 against -4.970 dBm noiseless at tt).
     - medium
     - The bench builds the fit a second time with no noise and reads IIP3
       on that build.
     - model bench, iip3_dbm
   * - M3
     - The input side's IM3 is 3 to 4 dB above the model's (tank-node IM3 of
       a transistor two-tone run), and the formula leaves out the loop factor
       at the tone, which would raise the input side's intercept by 1.75 dB.
     - medium
     - Not fixed. The two errors act in opposite directions, and the model's
       IIP3 is compared with the transistors' and the gap stated.
     - design notes, Model
   * - M4
     - The model holds only near each band centre. It passes 5.25 GHz at
       -4.3 dB in 2.4 GHz mode against -25.1 dB, and its input cubic acts on
       the unfiltered input, so an out-of-band blocker compresses it too much.
     - medium
     - Stated in the datasheet's Model section with the figures.
     - datasheet, Model; model_s21 plot
   * - M5
     - The bench's ngspice expressions (the transimpedance's sign, the gate
       gain's factor of 2, the NF and the buffer's load) have no test, so a
       swapped sign moves IIP3 by 1 dB unseen.
     - medium
     - Not fixed. The NF and transistor S21 that the bench prints equal the
       noise and sp benches' rows, which covers those two.
     - none yet for the transimpedance and buffer expressions
   * - M6
     - read_transfer's source column was never tested.
     - low
     - The test data put the source 20 mV above vss.
     - model.test, transfer-cubic
   * - M7
     - The model's noise density is not checked by any test.
     - low
     - Not fixed.
     - none yet
   * - M8
     - Band pins left unknown from time zero were flagged but not reported.
     - low
     - Reported at the first sample that sees them.
     - chotune_tb, undriven pins

Review of the drawn core and the channels plan
----------------------------------------------

R20 to R29, R35 and R36 came from reviews of the drawn core by simulation, R30
to R34 from one reading of the plan for the channels and the bypass state, and
R37 from a check of the drawn cells against the kit's wide-metal spacing rules.
C1 to C10 came from a reviewer who had only the specification and the first cut
of the change that answers them (split output, damped decoupling, tapped Lg),
and D1 to D12 from a second reviewer who had only the specification and the
change as re-centred. The D findings are hand estimates; where a scratch run on
the extracted core answers one, the figure is given.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R20
     - ``.ci/run`` on a fresh machine failed, because the plots test calls
       gnuplot, which it neither installed nor checked.
     - high
     - ``.ci/run`` installs every program that ``make test`` and ``make sim``
       call (gnuplot-nox among them) and checks each with ``command -v``.
     - ``.ci/run`` on a clean clone with gnuplot removed first
   * - R21
     - The 2.4 GHz match was centred near 2.9 GHz, so S11 at 2.44 GHz read
       -7.84 dB at ss with cap bcs and a 0.25 nH vdd wire.
     - high
     - Re-centred on the extracted core: the 2.4 GHz null at 2.50 GHz at tt.
       S11 rows over each channel and over the wire box.
     - s11_channel_2g4, s11_2g44_supply; the crossings
   * - R22
     - The 5.2 GHz mode had no input tuning of its own (null near 4.1 GHz,
       gain peak near 4.95 GHz).
     - high
     - Lg tapped at lg_m with MS6 shorting the second section in the 5.2 GHz
       codes; CQ and RQ re-sized so the tank moves up. The tank still peaks
       at 4.96 GHz at tt (aim 3% of 5.25 GHz, not met; the design notes
       give the trade with 2.44 GHz gain).
     - s21_channel_5g2, s11_channel_5g2 and the _alt rows, NF at the edges
   * - R23
     - A -10 dBm tone puts 2.48 V from the tank to the substrate.
     - high
     - Not fixed. The bypass state is not built yet.
     - pending: blocker_device_voltage, bypass_state
   * - R24
     - ibias had no tolerance; 80 uA broke the 5.25 GHz gain, 120 uA the
       power.
     - medium
     - ibias is stated as 100 uA plus or minus 10%. The gain and match rows
       run at 90 uA and the power row at 110 uA at tt.
     - the _iref_low rows, supply_power_iref_high
   * - R25
     - Band-change settling was measured against a value still moving, and
       g1 stepped after each change.
     - medium
     - The band_change records hold the output to its steady state from
       3 us after the change, both ways. bias_settle reads the input stage's
       and follower's currents against their steady state. Caux from 11 to
       7 um cut the g1 step (0.79 to 0.96 us us against 1.36 to 1.54 us).
     - bias_settle_band_change; band_change records
   * - R26
     - mu fell below 1 with 0.32 nH of vss wire, and to -0.78 at 0.71 GHz
       with 0.5 nH.
     - medium
     - Every decoupling MIM damped by 3 ohm; the loop through the vss wire
       found (design notes, Channels and tolerances) and broken by the split
       output with a 25 ohm join.
     - mu rows over the wire box with the least mu above 0.5 GHz printed
   * - R27
     - The model is right only near each centre.
     - medium
     - Not fixed. The model's out-of-band error is stated in the datasheet.
     - pending: model_out_of_band
   * - R28
     - A noise listing cut at a line boundary and a log cut inside its last
       value passed.
     - low
     - Each writer ends its file with an end-of-data line that the readers
       require.
     - tcltest cases in tests/meas
   * - R29
     - The mu rows' figure sits at 0.1 GHz and hides the in-band margin; two
       statements in the documents were wrong.
     - low
     - The sp benches print the least mu above 0.5 GHz and the datasheet
       shows it. The model's 5.2 GHz out-of-band error is stated as
       measured, and the load's share of the NF rows in words (R36).
     - sp benches (mu_inband_min); the documents
   * - R30
     - A capacitor joining two ground domains that leave on separate wires
       forms a resonant loop.
     - high
     - No capacitor joins vss and vss_out. CDO1, CDO2 and CK sit between
       vdd_out, vsink and vss_out; the join is a 25 ohm rppd; every bulk and
       tap stays on vss.
     - core LVS; mu rows over the wire box
   * - R31
     - Power at 110 uA fails by design at ff_cold, while the specification
       bounds power at typical.
     - high
     - The 110 uA power row runs at tt; ff_cold is recorded.
     - supply_power_iref_high
   * - R32
     - The 2.4 GHz mode's C1 notch near 4.5 GHz cannot be fitted by two
       bandpass sections.
     - medium
     - Not fixed, with R27.
     - pending: model_out_of_band
   * - R33
     - A dense bond-wire grid in CI would cost 21 to 47 minutes.
     - medium
     - CI runs the corners of the wire box; ``make wires`` runs the dense
       grid with its summary.
     - make wires
   * - R34
     - A steering cascode gate behind 23 kohm floats at RF.
     - medium
     - Not built; applies to the bypass state.
     - pending: bypass_state
   * - R35
     - ``make sim`` on a fresh clone failed (no GDS).
     - medium
     - ``make sim`` and ``make test`` depend on the netlists and the layout.
     - ``.ci/run`` on a clean clone
   * - R36
     - The documents understated the 5.2 GHz instability at ss, 1.32 V and
       -40 C, read with typical passives, and overstated the load's share of
       the NF rows.
     - medium
     - Both corrected in the documents; the mu case stays listed.
     - signoff/pending
   * - R37
     - Wide Metal3 0.21 um apart over Msf and Msnk (0.24 um, M3.e), and the
       tank bank's middle vss spine 0.365 um from CQ's bottom plate on
       Metal5 (0.6 um, M5.f), in output_buffer, tank_bank and the core.
       signoff's drc does not flag either rule.
     - high
     - Both spaced to the rule; see Wide-metal spacing in the design notes.
     - not in CI: a wide-line space check outside the repository
   * - C1
     - The first cut still missed box and crossing cases in its own figures.
     - high
     - Re-centred on the real extraction; every box row met except as
       listed in signoff/pending.
     - the wire-box rows; the crossings
   * - C2
     - CDT's damping resistor sits in the tank's return loop and costs gain.
     - medium
     - Kept. The damping costs 0.45 dB at 2.44 GHz at ss_hot, and without it
       mu with 2 nH and 0.4 nH wires falls to 0.96 (scratch runs, extracted
       core).
     - s21_channel_2g4 at ss_hot
   * - C3
     - The 2.4 GHz input leaned on the C1 boost.
     - medium
     - C1 kept at 18.5 um; the 2.4 GHz null sits at 2.50 GHz at tt.
     - s11_channel_2g4
   * - C4
     - The change's figures were not from the extracted layout.
     - medium
     - Every figure in the design notes for this step is from the extracted
       core.
     - signoff run signoff/chotune.toml
   * - C5
     - MS6's Ron adds noise in the 5.2 GHz mode, worst at 1.08 V.
     - low
     - Measured: NF at the 5.35 GHz edge 4.58 dB at ss_hot against 5.0.
     - nf_5g2_high_edge
   * - C6
     - The output MIM was undamped.
     - low
     - CDO1 and CDO2 each behind 3 ohm.
     - mu rows over the wire box
   * - C7
     - The loop-gain estimate in the notes was wrong.
     - low
     - The design notes give the measured currents in each return and the
       impedance into the chip's vss node in place of an estimate.
     - the design notes
   * - C8
     - The 0.5 nH cases were not rerun and some rows were missing.
     - low
     - The box runs to 0.4 nH on each ground wire (twice nominal), as the
       issue sets it; 0.5 nH is not a row.
     - wire-box rows
   * - C9
     - Coupling between the domains through the devices was not discussed.
     - low
     - Every bulk stays on vss; the sink's source is on vss_out with its bulk
       on vss, so the split is not perfect and the 25 ohm join sets it.
     - the design notes
   * - C10
     - The tapped coil's coupling k was not stated.
     - low
     - Stated as k = 0 in spice/chotune.spice; a drawn coil needs its k.
     - none yet
   * - D1
     - The 3 ohm dampers sit in the tank's return path and cost gain at
       2.44 GHz.
     - high
     - Measured at 0.45 dB (as C2); kept, since mu needs it.
     - s21_channel_2g4 at ss_hot
   * - D2
     - Each cap behind its own 3 ohm gives 3/N ohm in parallel; the vdd
       network keeps a Q near 10 at about 0.46 GHz with a 2 nH wire.
     - high
     - Not changed. mu from 0.1 GHz holds at every box corner; a transient
       kick on the supply is not run.
     - mu rows over the wire box; none for the supply transient
   * - D3
     - Rjoin (25 ohm) still lets 20 to 35% of the load return into vss, and
       Rout at 2.5 ohm moves S22.
     - high
     - Not changed. The box rows hold; S22 stays a stretch row.
     - mu rows; s22 stretch rows
   * - D4
     - The tapped coil's sections are modelled without coupling.
     - high
     - Not fixed (as C10).
     - none yet
   * - D5
     - The harness has no bond wire or ESD capacitance on rf_in and rf_out.
     - high
     - Not fixed; the specification's ports are referred to the package
       pins.
     - none yet
   * - D6
     - The off MS6 sits at zero bias and its junctions can conduct on
       negative peaks.
     - medium
     - Not fixed; joins the blocker item.
     - pending: blocker_device_voltage
   * - D7
     - MS6's Ron adds about 0.2 dB of NF in the 5.2 GHz mode.
     - medium
     - Measured as C5.
     - nf_5g2 rows
   * - D8
     - The de-Q branch loses more in the other modes.
     - medium
     - Measured: 0.55 dB at 2.44 GHz and 1.3 dB at 3.5 GHz at ss_hot; the
       branch holds mu in 5.2 GHz mode (0.94 without it).
     - s21 channel rows
   * - D9
     - The package model has no mutual inductance between wires and one
       lsupply for both vdd wires.
     - medium
     - Not fixed.
     - none yet
   * - D10
     - The rows may not show how the box is crossed, and the power row must
       count vdd_out.
     - medium
     - The box rows cross every value (32 runs a row); the power bench reads
       the board supply, which feeds both vdd wires.
     - power rows
   * - D11
     - The core's call to gate_switch might not match the subcircuit's pin
       order.
     - medium
     - Checked: the generated subcircuit and the call list the same order.
     - core LVS and the benches
   * - D12
     - The 5.2 GHz tank peaks near 4.96 GHz; the tank drop lost its 6 um of
       clearance.
     - low
     - Kept, as R22. The drop's spacing is not changed.
     - s21_channel_5g2
