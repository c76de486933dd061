# Design notes

Design failures met while building Chotune, with their cause and fix, and the
runs that the design record asks for. Block-level figures name the deck's
stand-in for the rest of the LNA; whole-LNA figures name the bench and corner.
All figures here are from schematics.

## Input match

**5.2 GHz real part too low.** With the plan's Lg of 3.3 nH and Ls of 0.2 nH,
S11 at 5.25 GHz reached only -8 dB, with its minimum at 4.2 GHz. About 170 fF
at g1 does not return through Ls (M1's Cgd and Cgb, the off M2, Caux in series
with the junctions at M2's source, the g1 wiring), so gm Ls / C_in came out
small. Ls went to 0.8 nH, M1 to 64 fingers and Lg to 2.85 nH.

**NF at 2.44 GHz of 4.4 to 4.6 dB at ss_hot.** C1 was first tuned for the best
S11 at tt (about 0.70 pF, an Lg boost k of 1.87). The coil and switch loss grow
as k squared, and the cap_cmim wcs corner pulls the centre further down at
ss_hot. C1 was cut to 544 fF so that the tt match sits high, which gave 3.57 dB
(input-stage deck with a 2 nH and 150 ohm stand-in tank).

**More aux ratio made noise worse.** Raising Caux by 1.45 times, to take more of
the tuning ratio off the Lg boost, raised NF at 2.44 GHz to 4.72 dB, because
the larger C_in cost more gate voltage gain than k squared saved. The aux path
stays at a C_in ratio of 2.36 at tt (2.22 to 2.49 over the corners).

**C_in read with Ls in place moved with frequency.** The ratio read 1.8 to 2.2
depending on the frequency. C_in is now read with src grounded, where it is
flat.

## Integration

**Transconductance well below the plan.** The plan took about 85 mS from the
source EMF to the tank current at 2.44 GHz, from a C_in of about 500 fF. The
gate overlaps of sg13_lv_nmos are large (about 0.4 fF/um each side), and the
built input stage has about 1 pF in 2.4 and 3.5 GHz modes, so it gives 36 mS
at 2.44 GHz and 34 mS at 5.25 GHz at tt. The tank had been sized for the
plan's figure.

**5.2 GHz gain of 8.8 dB at tt.** The de-Q branch, sized for the plan's
76 mS, took the 5.2 GHz tank to 117 ohm, and its 156 fF of effective
capacitance put the tank at 4.73 GHz (tank impedance read with a test current
into tank, whole LNA, tt). The branch was redesigned for 374 ohm and about
50 fF in parallel (264 ohm rppd and 0.18 pF in series), and C2 went from
0.74 to 0.66 pF. The tank now peaks at 5.31, 3.50 and 2.44 GHz with 209, 269
and 178 ohm, and S21 at 5.25 GHz rose to 14.6 dB at tt and 13.7 dB at ss_hot.

**Bias replica ratio.** With M1 at 64 fingers, the 6-finger replica had to
carry 469 uA instead of 362.5 uA for 5 mA in M1. The pmos output went to 76
fingers (475 uA, M1 at about 5.07 mA). The bias, replicas and decoder then
draw about 0.7 mA against the plan's 0.6 mA, which we accept to keep M1's
mismatch under 4%. Supply power stays at 12.2 mW or less against 15 mW.

## Tank and output buffer

**5.2 GHz tank centred at 6.57 GHz.** With Ld = 2 nH the tank needs about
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
left too much reactance in the output. Cout went to 4.1 pF and the follower to
100 um, which gave -10.3 dB in the same block deck.

## Bias and decoder

**Plain nmos mirror ran 5 to 10% high.** The copy device sat at 0.6 to 0.77 V of
drain against its diode's 0.39 V, so M1 came out at 5.24 mA at ff_cold and the
bias budget went over 0.6 mA. Both sides of the reference mirror are now
self-cascoded stacks, and the copy is within 1%.

**Replica mismatch near 4%.** A 1:20 M1 replica drawn as one instance gave
about 4% sigma on M1's current, most of it from the per-instance spread of
channel length. The replica is now 6 fingers as three 2-finger instances at
362.5 uA, the largest that the 0.6 mA budget allows, and gave 3.7% over seeds
1 to 20 (block deck with a real M1 and Mcas as load).

**Sink replica at the wrong drain voltage.** As a plain diode the Msnk replica
ran at 0.53 to 0.63 V of VDS against the sink's 0.35 V, which would move the
sink current by 6 to 10%. A 2 kohm rppd between its gate and drain now holds
its VDS at 0.34 to 0.41 V.

**Mcas replica out of saturation at ff_cold.** vbias (0.59 V) lies below M1's
VDS there (0.66 V), so M1 runs about 5% high at ff_cold. A level shift would
cost current that the budget does not have, and ff_cold is the corner with the
most gain and the least noise, so it is left as it is.

## Recorded runs

| run | figure | value |
|---|---|---|
| sp_2g4 at ss_hot | S21, S11 at 2.44 GHz | 11.3 dB, -28.1 dB |
| noise_2g4 at ss_hot | NF at 2.44 GHz | 3.78 dB |
| noise_2g4 at ss_hot | largest contributors (share of input-referred noise) | M1 24.6%, Lg series loss 14.2%, M2 9.5%, Lg parallel loss 6.6%, MS1 6.5%, MS2 6.4% |
| switch_ms2 at ss_hot | MS2 on-resistance at DC | 6.97 ohm (limit 8) |
| switch_ms2 at ss_hot | on branch series resistance at 2.44 GHz, C1 included | 7.50 ohm |
| switch_ms2 at ss_hot | capacitance left across Lg by the off branch at 5.25 GHz | 18.6 fF (budget 40) |
| thermal_noise at tt | noise temperature of a 45.8 kohm rppd and of the Lg coil loss | 300.15 K, 300.15 K |
| thermal_noise at ss_hot | the same at 85 C | 358.15 K, 358.15 K |

Each is `signoff sim signoff/chotune.toml BENCH --corner CORNER` on the
schematics.

## Shared switch gate feeds

The plan first put the switch gate resistors in band_decode, one per enable
line, so that MS2 and MS4 (and MS1 and MS3) shared a gate net that floats at
RF. We built each switch with its own gate rppd from the start. To see what the
shared feed would have cost, the netlists were patched once outside CI (one
23 kohm rppd per line in the core, the switch gates tied to it) and the 5.2 GHz
code was swept. S11 at 5.25 GHz rose from -19.6 to -9.5 dB at tt and from
-22.4 to -9.6 dB at ff_cold, and S21 fell by 3.2 to 3.4 dB, because the tank
reaches Lg through C3 and the two off gates. mu stayed at its 0.1 GHz floor.

## Corner crossings

`make crossings` runs every bench of signoff/chotune.toml at five more corners
outside CI: ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, and passives
crossed against transistors (ss with cap bcs, ff with cap wcs, ss with res bcs
and cap wcs). On the schematics every row held. The worst new cases were ss
with res bcs and cap wcs at 85 C (transient gain 10.95 dB, S21 at 2.44 GHz
11.29 dB, NF at 2.44 GHz 3.80 dB) and ss with cap bcs (S11 at 2.44 GHz
-13.8 dB). These are to be run again on the extracted cells.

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
