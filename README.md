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

RESULTS_TABLE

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
