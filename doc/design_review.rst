Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below came with a failing case worked
through the plan's own numbers. The fix went into the plan before any block was
designed, and no limit was eased. Two later cases (S1, S2) came from a second
reading of the plan and were taken along with the first build.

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
     - still open: pending item chotune_core_layout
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
