# Chotune

Chotune is a band-switched low-noise amplifier for a 2.4/3.5/5.2 GHz WLAN and
WiMAX receiver on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). One 50 ohm
input feeds an inductively degenerated cascode whose input match and drain tank
are retuned by switched transistors, and a source follower drives the 50 ohm
output. Two static pins select the band, and a 100 uA bench current sets the
bias. It carries the switched-transistor LNA of "Design of Multi-Band Low Noise
Amplifier Using Switching Transistors for 2.4/3.5/5.2 GHz Band" (Ahn and Jeong,
sections II.1 and II.2) from 0.18 um CMOS at 1.8 V into SG13G2.

```
            Lg 2.85 nH                     Ld 2 nH to vdd
 rf_in --+--[coil]--+-- lg_b --Cdc--+ g1          |
         |          |               |        tank +--[tank_bank]
         +--[gate_switch]           +-- M1 --+    |   C2/MS3, C3/MS4, de-Q
           C1 + MS2 across Lg       +-- M2 --+-- Mcas
                                     (MS1 in M2's source)  +--[output_buffer]-- rf_out
                          src --[Ls 0.8 nH]-- vss
 ibias --[bias]-- vbias (to g1 through Rg), vsink (follower sink)
 band0, band1 --[band_decode]-- en_mid, en_low and complements
```

| band1 | band0 | mode | MS1 (aux device) | MS2 (Lg capacitor) | MS3 (tank C2) | MS4 (tank C3) | de-Q |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 5.2 GHz | off | off | off | off | on |
| 0 | 1 | 3.5 GHz | on | off | on | off | off |
| 1 | 1 | 2.4 GHz | on | on | on | on | off |
| 1 | 0 | 5.2 GHz | off | off | off | off | on |

A floating band pin reads 0 through its on-chip pull-down.

## Results

Worst case over the four corners (tt; ss at 1.08 V and 85 C; ss at 1.08 V and
-40 C; ff at 1.32 V and -40 C), from `signoff run signoff/chotune.toml` on the
schematics with estimated wire loads. No block is drawn yet, so no figure here
is from an extracted layout.

| figure | limit | worst | where | bench |
|---|---|---|---|---|
| transient gain, -30 dBm tone, worst pin code | at least 10 dB | 14.4 dB at tt, 11.0 dB over corners | tt; ss_hot (2.4 GHz code) | function |
| S21 at 2.44 GHz, 2.4 GHz mode | at least 10 dB | 11.3 dB | ss_hot | sp_2g4 |
| S21 at 3.5 GHz, 3.5 GHz mode | at least 10 dB | 13.3 dB | ss_hot | sp_3g5 |
| S21 at 5.25 GHz, 5.2 GHz mode | at least 10 dB | 13.7 dB | ss_hot | sp_5g2 |
| S21 at 2.44 GHz, 10 mismatch samples | at least 10 dB | 14.9 dB | tt | sp_2g4 |
| NF at 2.44 GHz | at most 4.5 dB | 3.78 dB | ss_hot | noise_2g4 |
| NF at 3.5 GHz | at most 4.5 dB | 3.70 dB | ss_hot | noise_3g5 |
| NF at 5.25 GHz | at most 5.0 dB | 2.86 dB | ss_hot | noise_5g2 |
| S11 at 2.44 / 3.5 / 5.25 GHz | at most -8 dB | -14.5 / -17.5 / -17.4 dB | ff_cold / ss_hot / ss_hot | sp_2g4, sp_3g5, sp_5g2 |
| 5.25 GHz rejection in 2.4 GHz mode | at least 6 dB | 30.0 dB | ss_hot | sp_2g4 |
| least mu, 0.1 to 10 GHz, every pin code | above 1 | 1.017 (at 0.1 GHz) | ff_cold | sp_2g4, sp_3g5, sp_5g2, sp_5g2_alt |
| supply power, highest pin code, 20 mismatch samples | at most 15 mW | 12.2 mW | tt | power |
| S22 at 2.44 / 3.5 / 5.25 GHz (stretch) | at most -10 dB | -9.2 / -9.8 / -12.3 dB | ff_cold | sp_2g4, sp_3g5, sp_5g2 |
| model S21 agreement | at most 1 dB | not built yet | | model |

Everything not yet met or not yet built is listed in `signoff/pending`, which
CI prints.

## Use

```
make sim     # the whole LNA at the typical corner: every bench, then the results table
make test    # the measurement tests, then signoff run on signoff/chotune.toml
make crossings   # every bench at five crossed corners, outside CI
```

`make test` is the test command that CI runs (`.ci/run` installs what is missing,
builds the netlists from the schematics and calls it). A bench can be run alone
at one corner with `signoff sim signoff/chotune.toml sp_2g4 --corner ss_hot`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs the benches at every corner and holds each figure to the specification. Only SIGNOFF PASS, its last line, is signed off |
| ngspice 45 | every simulation |
| xschem | netlists the leaf cells into build/netlist at build time |
| IHP SG13G2 kit under $PDK_ROOT | device models (sg13_lv_nmos and pmos, cap_cmim, rppd) and xschem symbols |
| Tcl 8.6 with tcllib and tcltest | the measurements in meas/ and their tests |
| GNU make | the build |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the six leaf cells (.sch and .sym) |
| spice/ | chotune_core.spice, chotune.spice, coils.spice |
| benches/ | ngspice decks, one per bench, and the shared harness |
| meas/ | Tcl measurements; their tests are in tests/meas/ |
| signoff/ | chotune.toml, the locked limits copy, pending |
| tests/cases/ | inputs that the tests use |
| doc/ | design notes and the design review |
