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
w=390u
ng=78
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=l18 lab=cas_top}
C {devices/lab_pin.sym} 1560 -120 0 0 {name=l19 lab=pgate}
C {devices/lab_pin.sym} 1600 -150 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l21 lab=vdd}
T {39x MP0: 487.5 uA, 475 uA of it into 6 replica fingers for 64 of M1} 1540 -70 0 0 0.2 0.2 {}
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
w=90u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 130 0 1 {name=l30 lab=sink_top}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l31 lab=pgate}
C {devices/lab_pin.sym} 1140 70 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1140 100 0 1 {name=l33 lab=vdd}
T {9x MP0: 112.5 uA, 100 uA of it into the Msnk replica} 1080 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 100 0 0 {name=MC
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l34 lab=cas_top}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 540 0 0 {name=MSFR
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 510 0 1 {name=l54 lab=sink_top}
C {devices/lab_pin.sym} 180 540 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 220 570 0 1 {name=l55b lab=sink_drain}
C {devices/lab_pin.sym} 220 540 0 1 {name=l55c lab=vss}
T {Msf replica, gate at vdd: Msnk VDS copied} 160 590 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=CDB1
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 970 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l202 lab=damp1}
T {damped supply decoupling, 8.4 pF} 160 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1250 0 0 {name=RDB1
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 1220 0 1 {name=l203 lab=damp1}
C {devices/lab_pin.sym} 200 1280 0 1 {name=l204 lab=vss}
T {10 ohm, four in parallel damp the bond wire resonance} 160 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 1000 0 0 {name=CDB2
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 970 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 660 1030 0 1 {name=l206 lab=damp2}
T {damped supply decoupling, 8.4 pF} 620 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 1250 0 0 {name=RDB2
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 660 1220 0 1 {name=l207 lab=damp2}
C {devices/lab_pin.sym} 660 1280 0 1 {name=l208 lab=vss}
T {10 ohm, four in parallel damp the bond wire resonance} 620 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1000 0 0 {name=CDB3
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 970 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1120 1030 0 1 {name=l210 lab=damp3}
T {damped supply decoupling, 8.4 pF} 1080 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1120 1250 0 0 {name=RDB3
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1120 1220 0 1 {name=l211 lab=damp3}
C {devices/lab_pin.sym} 1120 1280 0 1 {name=l212 lab=vss}
T {10 ohm, four in parallel damp the bond wire resonance} 1080 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 1000 0 0 {name=CDB4
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 970 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l214 lab=damp4}
T {damped supply decoupling, 8.4 pF} 1540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1580 1250 0 0 {name=RDB4
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1580 1220 0 1 {name=l215 lab=damp4}
C {devices/lab_pin.sym} 1580 1280 0 1 {name=l216 lab=vss}
T {10 ohm, four in parallel damp the bond wire resonance} 1540 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -120 0 0 {name=MN2C
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -150 0 1 {name=l301 lab=vbias_raw}
C {devices/lab_pin.sym} 2020 -120 0 0 {name=l302 lab=ibias}
C {devices/lab_pin.sym} 2060 -90 0 1 {name=l303 lab=shift1_tap}
C {devices/lab_pin.sym} 2060 -120 0 1 {name=l304 lab=vss}
T {self-cascode, one unit} 2000 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 100 0 0 {name=MN2
l=6u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 70 0 1 {name=l305 lab=shift1_tap}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l306 lab=ibias}
C {devices/lab_pin.sym} 2060 130 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 2060 100 0 1 {name=l308 lab=vss}
T {one unit: 12.5 uA through RLS1} 2000 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2040 320 0 0 {name=RLS1
w=0.5e-6
l=14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2040 290 0 1 {name=l309 lab=cas_top}
C {devices/lab_pin.sym} 2040 350 0 1 {name=l310 lab=vbias_raw}
T {level shift, gives MC its VDS} 2000 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -120 0 0 {name=MN3C
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l311 lab=vsink_raw}
C {devices/lab_pin.sym} 2480 -120 0 0 {name=l312 lab=ibias}
C {devices/lab_pin.sym} 2520 -90 0 1 {name=l313 lab=shift2_tap}
C {devices/lab_pin.sym} 2520 -120 0 1 {name=l314 lab=vss}
T {self-cascode, one unit} 2460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MN3
l=6u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 70 0 1 {name=l315 lab=shift2_tap}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l316 lab=ibias}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l317 lab=vss}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l318 lab=vss}
T {one unit: 12.5 uA through RLS2} 2460 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 320 0 0 {name=RLS2
w=0.5e-6
l=14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2500 290 0 1 {name=l319 lab=sink_top}
C {devices/lab_pin.sym} 2500 350 0 1 {name=l320 lab=vsink_raw}
T {level shift, gives MSFR its VDS} 2460 370 0 0 0.2 0.2 {}
