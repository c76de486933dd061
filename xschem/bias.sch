v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chotune bias: M1 and Msnk gate bias from ibias} -200 -280 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -200 -180 0 0 {name=p2 lab=vbias}
C {devices/opin.sym} -200 -160 0 0 {name=p3 lab=vsink}
C {devices/iopin.sym} -200 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MN0C
l=1u
w=256u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l8 lab=ref_tap}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l9 lab=vss}
T {self-cascode at W/L 32: MN0 and MN1 see equal VDS} 160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -120 0 0 {name=MN1C
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l10 lab=pgate}
C {devices/lab_pin.sym} 640 -120 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 680 -90 0 1 {name=l12 lab=copy_tap}
C {devices/lab_pin.sym} 680 -120 0 1 {name=l13 lab=vss}
T {self-cascode, one unit of MN0C} 620 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -120 0 0 {name=MP0
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -90 0 1 {name=l14 lab=pgate}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l15 lab=pgate}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1140 -120 0 1 {name=l17 lab=vdd}
T {pmos diode at 12.5 uA, 2 fingers of 5u/2u} 1080 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -120 0 0 {name=MP1
l=2u
w=380u
ng=76
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=l18 lab=vbias_raw}
C {devices/lab_pin.sym} 1560 -120 0 0 {name=l19 lab=pgate}
C {devices/lab_pin.sym} 1600 -150 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l21 lab=vdd}
T {38x MP0: 475 uA, 6 replica fingers for 64 of M1 at 5.07 mA} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN0
l=6u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 70 0 1 {name=l22 lab=ref_tap}
C {devices/lab_pin.sym} 180 100 0 0 {name=l23 lab=ibias}
C {devices/lab_pin.sym} 220 130 0 1 {name=l24 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l25 lab=vss}
T {ibias diode, 8 units of 6u/6u for low mismatch} 160 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=MN1
l=6u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 70 0 1 {name=l26 lab=copy_tap}
C {devices/lab_pin.sym} 640 100 0 0 {name=l27 lab=ibias}
C {devices/lab_pin.sym} 680 130 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 680 100 0 1 {name=l29 lab=vss}
T {one unit: 12.5 uA into MP0} 620 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 100 0 0 {name=MP2
l=2u
w=80u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l30 lab=vsink_raw}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l31 lab=pgate}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l33 lab=vdd}
T {8x MP0: 100 uA into the Msnk replica} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 100 0 0 {name=MC
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l34 lab=vbias_raw}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l36 lab=replica_mid}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l37 lab=vss}
T {Mcas replica, gate at vdd: M1 VDS copied} 1540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MR1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 290 0 1 {name=l38 lab=replica_mid}
C {devices/lab_pin.sym} 180 320 0 0 {name=l39 lab=vbias_raw}
C {devices/lab_pin.sym} 220 350 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 220 320 0 1 {name=l41 lab=vss}
T {M1 replica, 2 fingers of 2.5u/0.13u} 160 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 320 0 0 {name=MR2
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 290 0 1 {name=l42 lab=replica_mid}
C {devices/lab_pin.sym} 640 320 0 0 {name=l43 lab=vbias_raw}
C {devices/lab_pin.sym} 680 350 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 680 320 0 1 {name=l45 lab=vss}
T {M1 replica, 2 fingers (6 in all, 1:10.7)} 620 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 320 0 0 {name=MR3
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l46 lab=replica_mid}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l47 lab=vbias_raw}
C {devices/lab_pin.sym} 1140 350 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1140 320 0 1 {name=l49 lab=vss}
T {M1 replica, 3 copies average the dl spread} 1080 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 320 0 0 {name=MS
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 290 0 1 {name=l50 lab=sink_drain}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l51 lab=vsink_raw}
C {devices/lab_pin.sym} 1600 350 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1600 320 0 1 {name=l53 lab=vss}
T {Msnk replica, 2 fingers at 50 uA each} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 540 0 0 {name=RS
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 510 0 1 {name=l54 lab=vsink_raw}
C {devices/lab_pin.sym} 200 570 0 1 {name=l55 lab=sink_drain}
T {2 kohm: MS sits at VDS 0.37 V like Msnk} 160 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 540 0 0 {name=RB
w=0.5e-6
l=96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 660 510 0 1 {name=l56 lab=vbias_raw}
C {devices/lab_pin.sym} 660 570 0 1 {name=l57 lab=vbias}
T {50 kohm vbias filter} 620 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 540 0 0 {name=CB
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l58 lab=vbias}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l59 lab=vss}
T {2 pF: 1.6 MHz with RB} 1080 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 540 0 0 {name=RK
w=0.5e-6
l=96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l60 lab=vsink_raw}
C {devices/lab_pin.sym} 1580 570 0 1 {name=l61 lab=vsink}
T {50 kohm vsink filter} 1540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 760 0 0 {name=CK
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 730 0 1 {name=l62 lab=vsink}
C {devices/lab_pin.sym} 200 790 0 1 {name=l63 lab=vss}
T {2 pF: 1.6 MHz with RK} 160 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 760 0 0 {name=CD1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 730 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 660 790 0 1 {name=l65 lab=vss}
T {supply decoupling, 7.4 pF} 620 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 760 0 0 {name=CD2
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 730 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1120 790 0 1 {name=l67 lab=vss}
T {supply decoupling, 7.4 pF} 1080 810 0 0 0.2 0.2 {}
