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
            Lg 2.85 nH                     Ld 1.5 nH to vdd
 rf_in --+--[coil]--+-- lg_b --Cdc--+ g1          |
         |          |               |        tank +--[tank_bank]
         +--[gate_switch]           +-- M1 --+    |   C2/MS3, C3/MS4, de-Q
           C1 + MS2 across Lg       +-- M2 --+-- Mcas
                                     (MS1 in M2's source)  +--[output_buffer]-- rf_out
                          src --[Ls 0.45 nH]-- vss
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

Every row below is met on the extracted layout: the drawn core, extracted flat
with its routing (capacitance only), with the lumped coils and pads around it
and the package model in the harness. The worst is over the four corners (tt;
ss_hot, ss at 1.08 V and 85 C; ss_cold, ss at 1.08 V and -40 C; ff_cold, ff at
1.32 V and -40 C), from `signoff run signoff/chotune.toml`.

| figure | limit | worst, extracted | where | bench |
|---|---|---|---|---|
| transient gain, -30 dBm tone, worst pin code | at least 10 dB | 12.37 dB at tt, 11.31 dB over corners | tt; ss_hot | function |
| S21 at 2.44 GHz, 2.4 GHz mode | at least 10 dB | 11.59 dB | ss_hot | sp_2g4 |
| S21 at 3.5 GHz, 3.5 GHz mode | at least 10 dB | 12.99 dB | ss_hot | sp_3g5 |
| S21 at 5.25 GHz, 5.2 GHz mode | at least 10 dB | 11.38 dB | ss_hot | sp_5g2 |
| S21 at 2.44 GHz, 10 mismatch samples | at least 10 dB | 13.56 dB | tt | sp_2g4 |
| NF at 2.44 GHz | at most 4.5 dB | 2.79 dB | ss_hot | noise_2g4 |
| NF at 3.5 GHz | at most 4.5 dB | 2.52 dB | ss_hot | noise_3g5 |
| NF at 5.25 GHz | at most 5.0 dB | 4.20 dB | ss_hot | noise_5g2 |
| S11 at 2.44 / 3.5 / 5.25 GHz | at most -8 dB | -9.93 / -13.86 / -9.27 dB | ff_cold / ss_cold / ss_hot | sp_2g4, sp_3g5, sp_5g2 |
| 5.25 GHz rejection in 2.4 GHz mode | at least 6 dB | 37.1 dB | ss_hot | sp_2g4 |
| least mu, 0.1 to 10 GHz, every pin code | above 1 | 1.040 (at 0.1 GHz) | ff_cold | sp_2g4, sp_3g5, sp_5g2, sp_5g2_alt |
| least mu, vdd wire 0.25 to 2 nH, vss wire 0.2 and 0.25 nH (own row) | above 1 | 1.039 | ff_cold | the four sp benches |
| supply power, highest pin code, 20 mismatch samples | at most 15 mW | 13.31 mW | tt | power |
| en_mid over vdd wherever en_low is high, band0 swept (own row) | at least 0.5 | 0.68 | ss_cold | decode |
| S22 at 2.44 / 3.5 GHz (stretch) | at most -10 dB | -14.47 / -13.73 dB | ff_cold / ss_cold | sp_2g4, sp_3g5 |
| S22 at 5.25 GHz, both 5.2 GHz codes (stretch) | at most -10 dB | -8.51 dB, missed | ff_cold | sp_5g2, sp_5g2_alt |
| largest voltage across any two terminals of an RF device, -10 dBm tone (own row) | at most 1.6 V | 2.48 V, missed | ff_cold | function at 200 mV of EMF |
| model S21 agreement | at most 1 dB | not built yet | | model |

Each drawn cell and the core also pass their own configuration in signoff/
(zero DRC errors, LVS matched, one row on the extracted cell). The crossed
corners of `make crossings` and what they gave are in the design notes.

Every figure not yet met or not yet built is listed in `signoff/pending`,
which CI prints. The noise rows count the 50 ohm load's own noise, which
reads 0.06 to 0.14 dB above the standard definition of NF. The benches feed
the chip through a package: vdd through 1 nH and 0.1 ohm of bond wire from a
decoupled board supply, vss through 0.2 nH and 0.05 ohm to the board ground
that the RF ports use. The vss wires must stay at or below 0.25 nH, where
every mode holds mu above 1 with 0.25 to 2 nH of vdd wire.

## Use

```
make netlists layout   # schematics to build/netlist, layouts to build/layout (GDS, never committed)
make sim               # the whole LNA at the typical corner: every bench, then the results table
make test              # the measurement tests, then signoff run on every configuration in signoff/
make crossings         # every bench at five crossed corners as well, outside CI
```

`make test` is the test command that CI runs (`.ci/run` installs what is missing,
builds the netlists and layouts and calls it). A bench can be run alone at one
corner with `signoff sim signoff/chotune.toml sp_2g4 --corner ss_hot`; design
records that probe devices by name run on the schematics with
`signoff sim benches/records.toml replica --corner tt --schematic`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs the benches at every corner, DRC, LVS and extraction of the drawn cells, and holds each figure to the specification. Only SIGNOFF PASS, its last line, is signed off |
| ngspice 45 | every simulation |
| xschem | netlists the leaf cells into build/netlist at build time |
| Magic 8.3 | draws each cell from its Tcl script in layout/ and writes its GDS |
| KLayout and Netgen | DRC and LVS, run by signoff |
| IHP SG13G2 kit under $PDK_ROOT | device models (sg13_lv_nmos and pmos, cap_cmim, rppd), xschem symbols, Magic device generators and the DRC deck |
| Tcl 8.6 with tcllib and tcltest | the measurements in meas/ and their tests |
| GNU make | the build |

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the six leaf cells (.sch and .sym) |
| spice/ | chotune_core.spice, chotune.spice, coils.spice |
| layout/ | one Magic Tcl script per drawn cell, the core's script and the shared procs |
| benches/ | ngspice decks, one per bench, the shared harness, the crossings and the design records |
| meas/ | Tcl measurements; their tests are in tests/meas/ |
| signoff/ | chotune.toml (every row, on the extracted core), one configuration per drawn cell and the core, the locked limits copy, pending |
| tests/cases/ | inputs that the tests use |
| tests/faults/ | planted-fault patches |
| doc/ | design notes and the design review |
