v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chotune band decoder} -200 -280 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=band0}
C {devices/ipin.sym} -200 -180 0 0 {name=p2 lab=band1}
C {devices/opin.sym} -200 -160 0 0 {name=p3 lab=en_mid}
C {devices/opin.sym} -200 -140 0 0 {name=p4 lab=en_mid_b}
C {devices/opin.sym} -200 -120 0 0 {name=p5 lab=en_low}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=en_low_b}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -60 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MPB0
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l9 lab=band0_inv}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l10 lab=band0}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l12 lab=vdd}
T {internal, drives two gates} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MNB0
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l13 lab=band0_inv}
C {devices/lab_pin.sym} 580 -120 0 0 {name=l14 lab=band0}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l16 lab=vss}
T {internal, half the pmos width} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -120 0 0 {name=MPMID
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l17 lab=en_mid}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l18 lab=band0_inv}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l20 lab=vdd}
T {line driver, 0.5 to 0.7 kohm up} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=MNMID
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l21 lab=en_mid}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l22 lab=band0_inv}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l24 lab=vss}
T {line driver, about 0.5 kohm down} 1360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPMIDB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 0 1 {name=l25 lab=en_mid_b}
C {devices/lab_pin.sym} 180 100 0 0 {name=l26 lab=en_mid}
C {devices/lab_pin.sym} 220 70 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l28 lab=vdd}
T {line driver, 0.5 to 0.7 kohm up} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MNMIDB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l29 lab=en_mid_b}
C {devices/lab_pin.sym} 580 100 0 0 {name=l30 lab=en_mid}
C {devices/lab_pin.sym} 620 130 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l32 lab=vss}
T {line driver, about 0.5 kohm down} 560 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MPAND
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l33 lab=low_and}
C {devices/lab_pin.sym} 980 100 0 0 {name=l34 lab=low_nand}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l36 lab=vdd}
T {internal, drives two gates} 960 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNAND
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l37 lab=low_and}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l38 lab=low_nand}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l40 lab=vss}
T {internal, half the pmos width} 1360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 320 0 0 {name=MPNA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 350 0 1 {name=l41 lab=low_nand}
C {devices/lab_pin.sym} 180 320 0 0 {name=l42 lab=en_mid}
C {devices/lab_pin.sym} 220 290 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 220 320 0 1 {name=l44 lab=vdd}
T {NAND2 pull-up} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MPNB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 350 0 1 {name=l45 lab=low_nand}
C {devices/lab_pin.sym} 580 320 0 0 {name=l46 lab=band1}
C {devices/lab_pin.sym} 620 290 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 620 320 0 1 {name=l48 lab=vdd}
T {NAND2 pull-up} 560 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 320 0 0 {name=MNNA
l=1u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l49 lab=low_nand}
C {devices/lab_pin.sym} 980 320 0 0 {name=l50 lab=en_mid}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l51 lab=nand_stack}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l52 lab=vss}
T {NAND2 stack, 2x width for two in series} 960 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=MNNB
l=1u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 290 0 1 {name=l53 lab=nand_stack}
C {devices/lab_pin.sym} 1380 320 0 0 {name=l54 lab=band1}
C {devices/lab_pin.sym} 1420 350 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1420 320 0 1 {name=l56 lab=vss}
T {NAND2 stack, 2x width for two in series} 1360 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=MPLOW
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l57 lab=en_low}
C {devices/lab_pin.sym} 180 540 0 0 {name=l58 lab=low_nand}
C {devices/lab_pin.sym} 220 510 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 220 540 0 1 {name=l60 lab=vdd}
T {line driver, 0.5 to 0.7 kohm up} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 540 0 0 {name=MNLOW
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 510 0 1 {name=l61 lab=en_low}
C {devices/lab_pin.sym} 580 540 0 0 {name=l62 lab=low_nand}
C {devices/lab_pin.sym} 620 570 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 540 0 1 {name=l64 lab=vss}
T {line driver, about 0.5 kohm down} 560 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 540 0 0 {name=MPLOWB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l65 lab=en_low_b}
C {devices/lab_pin.sym} 980 540 0 0 {name=l66 lab=low_and}
C {devices/lab_pin.sym} 1020 510 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l68 lab=vdd}
T {line driver, 0.5 to 0.7 kohm up} 960 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 540 0 0 {name=MNLOWB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l69 lab=en_low_b}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l70 lab=low_and}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1420 540 0 1 {name=l72 lab=vss}
T {line driver, about 0.5 kohm down} 1360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 760 0 0 {name=RD0
w=0.5e-6
l=240e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 730 0 1 {name=l73 lab=band0}
C {devices/lab_pin.sym} 200 790 0 1 {name=l74 lab=vss}
T {125 kohm pull-down, 112 kohm at res_bcs} 160 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 760 0 0 {name=RD1
w=0.5e-6
l=240e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 730 0 1 {name=l75 lab=band1}
C {devices/lab_pin.sym} 600 790 0 1 {name=l76 lab=vss}
T {125 kohm pull-down, 112 kohm at res_bcs} 560 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 980 0 0 {name=CMID
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 950 0 1 {name=l77 lab=en_mid}
C {devices/lab_pin.sym} 200 1010 0 1 {name=l78 lab=vss}
T {0.3 pF line decoupling} 160 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 980 0 0 {name=CMIDB
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 950 0 1 {name=l79 lab=en_mid_b}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l80 lab=vss}
T {0.3 pF line decoupling} 560 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 980 0 0 {name=CLOW
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 950 0 1 {name=l81 lab=en_low}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l82 lab=vss}
T {0.3 pF line decoupling} 960 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 980 0 0 {name=CLOWB
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 950 0 1 {name=l83 lab=en_low_b}
C {devices/lab_pin.sym} 1400 1010 0 1 {name=l84 lab=vss}
T {0.3 pF line decoupling} 1360 1030 0 0 0.2 0.2 {}
