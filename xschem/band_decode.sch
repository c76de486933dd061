v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chotune band decoder} -200 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 50 0 0 {name=p1 lab=band0}
C {devices/ipin.sym} 0 640 0 0 {name=p2 lab=band1}
C {devices/opin.sym} 1650 0 0 0 {name=p3 lab=en_mid}
C {devices/opin.sym} 1650 200 0 0 {name=p4 lab=en_mid_b}
C {devices/opin.sym} 1650 400 0 0 {name=p5 lab=en_low}
C {devices/opin.sym} 1650 600 0 0 {name=p6 lab=en_low_b}
C {devices/iopin.sym} 200 -60 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 200 160 0 1 {name=p8 lab=vss}
T {band0 inverter} 240 -140 0 0 0.3 0.3 {}
T {mid line drivers} 600 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB0
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNB0
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 0 260 0 {lab=band0}
N 260 0 260 50 {lab=band0}
N 260 50 260 100 {lab=band0}
N 260 100 280 100 {lab=band0}
N 320 30 320 50 {lab=band0_inv}
N 320 50 320 70 {lab=band0_inv}
N 320 -30 320 -60 {lab=vdd}
N 320 130 320 160 {lab=vss}
N 320 0 400 0 {lab=vdd}
N 400 0 400 -60 {lab=vdd}
N 320 100 400 100 {lab=vss}
N 400 100 400 160 {lab=vss}
T {drives two internal gates} 410 -40 0 0 0.2 0.2 {}
T {half the PMOS width, internal} 410 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MPMID
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=MNMID
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 0 620 0 {lab=band0_inv}
N 620 0 620 50 {lab=band0_inv}
N 620 50 620 100 {lab=band0_inv}
N 620 100 640 100 {lab=band0_inv}
N 680 30 680 50 {lab=en_mid}
N 680 50 680 70 {lab=en_mid}
N 680 -30 680 -60 {lab=vdd}
N 680 130 680 160 {lab=vss}
N 680 0 760 0 {lab=vdd}
N 760 0 760 -60 {lab=vdd}
N 680 100 760 100 {lab=vss}
N 760 100 760 160 {lab=vss}
T {line driver with 0.5 to 0.7 kohm pull-up} 770 -40 0 0 0.2 0.2 {}
T {line driver with about 0.5 kohm pull-down} 770 110 0 0 0.2 0.2 {}
N 320 50 620 50 {lab=band0_inv}
C {devices/lab_wire.sym} 480 50 0 0 {name=l1 lab=band0_inv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MPMIDB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 100 0 0 {name=MNMIDB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 0 980 0 {lab=en_mid}
N 980 0 980 50 {lab=en_mid}
N 980 50 980 100 {lab=en_mid}
N 980 100 1000 100 {lab=en_mid}
N 1040 30 1040 50 {lab=en_mid_b}
N 1040 50 1040 70 {lab=en_mid_b}
N 1040 -30 1040 -60 {lab=vdd}
N 1040 130 1040 160 {lab=vss}
N 1040 0 1120 0 {lab=vdd}
N 1120 0 1120 -60 {lab=vdd}
N 1040 100 1120 100 {lab=vss}
N 1120 100 1120 160 {lab=vss}
T {line driver with 0.5 to 0.7 kohm pull-up} 1130 -40 0 0 0.2 0.2 {}
T {line driver with about 0.5 kohm pull-down} 1130 110 0 0 0.2 0.2 {}
N 680 50 980 50 {lab=en_mid}
C {devices/lab_wire.sym} 900 50 0 0 {name=l2 lab=en_mid}
N 1040 50 1180 50 {lab=en_mid_b}
C {devices/lab_pin.sym} 1180 50 0 1 {name=l3 lab=en_mid_b}
T {low_nand inverter} 200 740 0 0 0.3 0.3 {}
T {low_b line driver} 600 740 0 0 0.3 0.3 {}
N 180 910 260 910 {lab=low_nand}
C {devices/lab_pin.sym} 180 910 0 0 {name=l4 lab=low_nand}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 860 0 0 {name=MPAND
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=MNAND
l=0.13u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 860 260 860 {lab=low_nand}
N 260 860 260 910 {lab=low_nand}
N 260 910 260 960 {lab=low_nand}
N 260 960 280 960 {lab=low_nand}
N 320 890 320 910 {lab=low_and}
N 320 910 320 930 {lab=low_and}
N 320 830 320 800 {lab=vdd}
N 320 990 320 1020 {lab=vss}
N 320 860 400 860 {lab=vdd}
N 400 860 400 800 {lab=vdd}
N 320 960 400 960 {lab=vss}
N 400 960 400 1020 {lab=vss}
T {drives two internal gates} 410 820 0 0 0.2 0.2 {}
T {half the PMOS width, internal} 410 970 0 0 0.2 0.2 {}
T {low band NAND} 240 300 0 0 0.3 0.3 {}
T {low line driver} 800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MPNA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 320 410 320 380 {lab=vdd}
N 320 440 400 440 {lab=vdd}
N 400 440 400 380 {lab=vdd}
T {NAND2 pull-up} 410 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 440 0 0 {name=MPNB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 580 410 580 380 {lab=vdd}
N 580 440 660 440 {lab=vdd}
N 660 440 660 380 {lab=vdd}
N 540 440 500 440 {lab=band1}
C {devices/lab_pin.sym} 500 440 0 0 {name=l5 lab=band1}
T {NAND2 pull-up} 670 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MNNA
l=1u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 160 490 260 490 {lab=en_mid}
C {devices/lab_pin.sym} 160 490 0 0 {name=l6 lab=en_mid}
N 280 440 260 440 {lab=en_mid}
N 260 440 260 490 {lab=en_mid}
N 260 490 260 540 {lab=en_mid}
N 260 540 280 540 {lab=en_mid}
N 320 470 320 490 {lab=low_nand}
N 320 490 320 510 {lab=low_nand}
N 320 490 580 490 {lab=low_nand}
N 580 470 580 490 {lab=low_nand}
N 320 540 400 540 {lab=vss}
N 400 540 400 640 {lab=vss}
T {NAND2 stack at twice the width for two in series} 410 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MNNB
l=1u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 570 320 610 {lab=nand_stack}
C {devices/lab_wire.sym} 320 590 0 0 {name=l7 lab=nand_stack}
N 0 640 100 640 {lab=band1}
N 100 640 280 640 {lab=band1}
N 320 670 320 700 {lab=vss}
N 320 640 400 640 {lab=vss}
N 400 640 400 700 {lab=vss}
T {NAND2 stack at twice the width for two in series} 410 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 440 0 0 {name=MPLOW
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 540 0 0 {name=MNLOW
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 440 820 440 {lab=low_nand}
N 820 440 820 490 {lab=low_nand}
N 820 490 820 540 {lab=low_nand}
N 820 540 840 540 {lab=low_nand}
N 880 470 880 490 {lab=en_low}
N 880 490 880 510 {lab=en_low}
N 880 410 880 380 {lab=vdd}
N 880 570 880 700 {lab=vss}
N 880 440 960 440 {lab=vdd}
N 960 440 960 380 {lab=vdd}
N 880 540 960 540 {lab=vss}
N 960 540 960 700 {lab=vss}
T {line driver with 0.5 to 0.7 kohm pull-up} 970 400 0 0 0.2 0.2 {}
T {line driver with about 0.5 kohm pull-down} 970 550 0 0 0.2 0.2 {}
N 580 490 820 490 {lab=low_nand}
C {devices/lab_wire.sym} 720 490 0 0 {name=l8 lab=low_nand}
N 880 490 1040 490 {lab=en_low}
C {devices/lab_pin.sym} 1040 490 0 1 {name=l9 lab=en_low}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 860 0 0 {name=MPLOWB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MNLOWB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 640 860 620 860 {lab=low_and}
N 620 860 620 910 {lab=low_and}
N 620 910 620 960 {lab=low_and}
N 620 960 640 960 {lab=low_and}
N 680 890 680 910 {lab=en_low_b}
N 680 910 680 930 {lab=en_low_b}
N 680 830 680 800 {lab=vdd}
N 680 990 680 1020 {lab=vss}
N 680 860 760 860 {lab=vdd}
N 760 860 760 800 {lab=vdd}
N 680 960 760 960 {lab=vss}
N 760 960 760 1020 {lab=vss}
T {line driver with 0.5 to 0.7 kohm pull-up} 770 820 0 0 0.2 0.2 {}
T {line driver with about 0.5 kohm pull-down} 770 970 0 0 0.2 0.2 {}
N 320 910 620 910 {lab=low_and}
C {devices/lab_wire.sym} 500 910 0 0 {name=l10 lab=low_and}
N 680 910 840 910 {lab=en_low_b}
C {devices/lab_pin.sym} 840 910 0 1 {name=l11 lab=en_low_b}
T {band0 pull-down} -100 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 110 0 1 {name=RD0
w=0.5e-6
l=240e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 50 100 50 {lab=band0}
N 100 50 260 50 {lab=band0}
N 100 50 100 80 {lab=band0}
C {devices/lab_pin.sym} 100 140 0 1 {name=l12 lab=vss}
T {125 kohm pull-down that drops
to 112 kohm at res_bcs} -120 180 0 0 0.2 0.2 {}
T {band1 pull-down} -100 540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 700 0 1 {name=RD1
w=0.5e-6
l=240e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 100 640 100 670 {lab=band1}
C {devices/lab_pin.sym} 100 730 0 1 {name=l13 lab=vss}
T {125 kohm pull-down that drops
to 112 kohm at res_bcs} -120 770 0 0 0.2 0.2 {}
T {outputs and decoupling} 1400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1550 60 0 0 {name=CMID
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
N 1450 0 1550 0 {lab=en_mid}
N 1550 0 1650 0 {lab=en_mid}
N 1550 0 1550 30 {lab=en_mid}
C {devices/lab_pin.sym} 1450 0 0 0 {name=l14 lab=en_mid}
N 1550 90 1550 110 {lab=vss}
C {devices/lab_pin.sym} 1550 110 0 0 {name=l15 lab=vss}
T {0.3 pF line decoupling} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 260 0 0 {name=CMIDB
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
N 1450 200 1550 200 {lab=en_mid_b}
N 1550 200 1650 200 {lab=en_mid_b}
N 1550 200 1550 230 {lab=en_mid_b}
C {devices/lab_pin.sym} 1450 200 0 0 {name=l16 lab=en_mid_b}
N 1550 290 1550 310 {lab=vss}
C {devices/lab_pin.sym} 1550 310 0 0 {name=l17 lab=vss}
T {0.3 pF line decoupling} 1640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 460 0 0 {name=CLOW
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
N 1450 400 1550 400 {lab=en_low}
N 1550 400 1650 400 {lab=en_low}
N 1550 400 1550 430 {lab=en_low}
C {devices/lab_pin.sym} 1450 400 0 0 {name=l18 lab=en_low}
N 1550 490 1550 510 {lab=vss}
C {devices/lab_pin.sym} 1550 510 0 0 {name=l19 lab=vss}
T {0.3 pF line decoupling} 1640 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1550 660 0 0 {name=CLOWB
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X
}
N 1450 600 1550 600 {lab=en_low_b}
N 1550 600 1650 600 {lab=en_low_b}
N 1550 600 1550 630 {lab=en_low_b}
C {devices/lab_pin.sym} 1450 600 0 0 {name=l20 lab=en_low_b}
N 1550 690 1550 710 {lab=vss}
C {devices/lab_pin.sym} 1550 710 0 0 {name=l21 lab=vss}
T {0.3 pF line decoupling} 1640 645 0 0 0.2 0.2 {}
N 200 -60 320 -60 {lab=vdd}
N 320 -60 400 -60 {lab=vdd}
N 400 -60 680 -60 {lab=vdd}
N 680 -60 760 -60 {lab=vdd}
N 760 -60 1040 -60 {lab=vdd}
N 1040 -60 1120 -60 {lab=vdd}
N 200 160 320 160 {lab=vss}
N 320 160 400 160 {lab=vss}
N 400 160 680 160 {lab=vss}
N 680 160 760 160 {lab=vss}
N 760 160 1040 160 {lab=vss}
N 1040 160 1120 160 {lab=vss}
N 320 800 400 800 {lab=vdd}
N 400 800 680 800 {lab=vdd}
N 680 800 760 800 {lab=vdd}
N 320 1020 400 1020 {lab=vss}
N 400 1020 680 1020 {lab=vss}
N 680 1020 760 1020 {lab=vss}
N 320 380 400 380 {lab=vdd}
N 400 380 580 380 {lab=vdd}
N 580 380 660 380 {lab=vdd}
N 660 380 880 380 {lab=vdd}
N 880 380 960 380 {lab=vdd}
N 320 700 400 700 {lab=vss}
N 400 700 880 700 {lab=vss}
N 880 700 960 700 {lab=vss}
C {devices/lab_pin.sym} 320 380 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 320 700 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 800 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l25 lab=vss}
