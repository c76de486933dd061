v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 60 -90 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} 1450 730 0 0 {name=p2 lab=vbias}
C {devices/opin.sym} 1450 1370 0 0 {name=p3 lab=vsink}
C {devices/iopin.sym} 1250 1720 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 1250 2280 0 0 {name=p5 lab=vss}
T {M1 and Msnk gate bias from ibias} 60 -440 0 0 0.45 0.45 {}
T {ibias reference} 60 -330 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0C
l=1u
w=256u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 120 0 0 {name=MN0
l=6u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 60 -90 140 -90 {lab=ibias}
N 140 -90 220 -90 {lab=ibias}
N 220 -90 220 -30 {lab=ibias}
N 140 -90 140 0 {lab=ibias}
N 140 0 180 0 {lab=ibias}
N 140 0 140 120 {lab=ibias}
N 140 120 180 120 {lab=ibias}
N 220 30 220 90 {lab=ref_tap}
C {devices/lab_pin.sym} 220 60 0 1 {name=l1 lab=ref_tap}
N 220 0 290 0 {lab=vss}
C {devices/lab_pin.sym} 290 0 0 1 {name=l2 lab=vss}
N 220 120 220 150 {lab=vss}
N 220 150 220 190 {lab=vss}
C {devices/lab_pin.sym} 220 190 0 0 {name=l3 lab=vss}
T {self-cascode at W/L 32 gives MN0 and MN1 equal VDS} 345 -10 0 0 0.2 0.2 {}
T {ibias diode, 8 units of 6u/6u for low mismatch} 345 110 0 0 0.2 0.2 {}
T {copy into pmos diode} 600 -330 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MP0
l=2u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MN1C
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 120 0 0 {name=MN1
l=6u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -150 720 -180 {lab=vdd}
N 720 -180 720 -220 {lab=vdd}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l4 lab=vdd}
N 720 -120 720 -80 {lab=pgate}
N 720 -80 720 -30 {lab=pgate}
N 680 -150 640 -150 {lab=pgate}
N 640 -150 640 -80 {lab=pgate}
N 640 -80 720 -80 {lab=pgate}
C {devices/lab_pin.sym} 640 -115 0 0 {name=l5 lab=pgate}
N 720 30 720 90 {lab=copy_tap}
C {devices/lab_pin.sym} 720 60 0 1 {name=l6 lab=copy_tap}
N 680 0 640 0 {lab=ibias}
N 640 0 640 120 {lab=ibias}
N 640 120 680 120 {lab=ibias}
N 640 120 640 160 {lab=ibias}
C {devices/lab_pin.sym} 640 160 0 0 {name=l7 lab=ibias}
N 720 0 790 0 {lab=vss}
C {devices/lab_pin.sym} 790 0 0 1 {name=l8 lab=vss}
N 720 120 720 150 {lab=vss}
N 720 150 720 190 {lab=vss}
C {devices/lab_pin.sym} 720 190 0 0 {name=l9 lab=vss}
T {pmos diode at 12.5 uA, 2 fingers of 5u/2u} 845 -165 0 0 0.2 0.2 {}
T {self-cascode, one unit of MN0C} 845 -10 0 0 0.2 0.2 {}
T {one unit gives 12.5 uA into MP0} 845 110 0 0 0.2 0.2 {}
T {vbias replica} 60 310 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=MP1
l=2u
w=390u
ng=78
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 440 220 410 {lab=vdd}
N 220 410 220 370 {lab=vdd}
C {devices/lab_pin.sym} 220 370 0 0 {name=l10 lab=vdd}
N 180 440 120 440 {lab=pgate}
C {devices/lab_pin.sym} 120 440 0 0 {name=l11 lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 560 0 0 {name=MC
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 470 220 500 {lab=cas_top}
N 220 500 220 530 {lab=cas_top}
N 220 500 1000 500 {lab=cas_top}
C {devices/lab_wire.sym} 600 500 0 0 {name=l12 lab=cas_top}
N 180 560 120 560 {lab=vdd}
C {devices/lab_pin.sym} 120 560 0 0 {name=l13 lab=vdd}
N 220 560 290 560 {lab=vss}
C {devices/lab_pin.sym} 290 560 0 1 {name=l14 lab=vss}
T {39x MP0 gives 487.5 uA, and 475 uA of it feeds
6 replica fingers that stand for 64 of M1} 345 415 0 0 0.2 0.2 {}
T {Mcas replica with its gate at vdd copies the VDS of M1} 345 545 0 0 0.2 0.2 {}
N 220 590 220 640 {lab=replica_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MR1
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 640 220 670 {lab=replica_mid}
N 220 640 470 640 {lab=replica_mid}
N 220 700 220 730 {lab=vss}
N 220 730 220 750 {lab=vss}
C {devices/lab_pin.sym} 220 750 0 0 {name=l15 lab=vss}
N 180 700 160 700 {lab=vbias_raw}
N 160 700 160 810 {lab=vbias_raw}
N 160 810 410 810 {lab=vbias_raw}
T {M1 replica, 2 fingers
of 2.5u/0.13u} 160 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 700 0 0 {name=MR2
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 470 640 470 670 {lab=replica_mid}
N 470 640 720 640 {lab=replica_mid}
N 470 700 470 730 {lab=vss}
N 470 730 470 750 {lab=vss}
C {devices/lab_pin.sym} 470 750 0 0 {name=l16 lab=vss}
N 430 700 410 700 {lab=vbias_raw}
N 410 700 410 810 {lab=vbias_raw}
N 410 810 660 810 {lab=vbias_raw}
T {M1 replica, 2 fingers
(6 in all, 1:10.7)} 410 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 700 0 0 {name=MR3
l=0.13u
w=5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 640 720 670 {lab=replica_mid}
N 720 700 720 730 {lab=vss}
N 720 730 720 750 {lab=vss}
C {devices/lab_pin.sym} 720 750 0 0 {name=l17 lab=vss}
N 680 700 660 700 {lab=vbias_raw}
N 660 700 660 810 {lab=vbias_raw}
N 660 810 830 810 {lab=vbias_raw}
T {M1 replica, 3 copies
average the dl spread} 660 835 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 615 0 0 {name=l18 lab=replica_mid}
N 830 810 830 585 {lab=vbias_raw}
N 830 585 1000 585 {lab=vbias_raw}
C {sg13g2_pr/rppd.sym} 1000 530 0 0 {name=RLS1
w=0.5e-6
l=14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 640 0 0 {name=MN2C
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 760 0 0 {name=MN2
l=6u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 560 1000 585 {lab=vbias_raw}
N 1000 585 1000 610 {lab=vbias_raw}
N 1000 585 1350 585 {lab=vbias_raw}
C {devices/lab_wire.sym} 990 585 0 0 {name=l19 lab=vbias_raw}
N 1000 670 1000 730 {lab=shift1_tap}
C {devices/lab_pin.sym} 1000 700 0 1 {name=l20 lab=shift1_tap}
N 960 640 920 640 {lab=ibias}
N 920 640 920 760 {lab=ibias}
N 920 760 960 760 {lab=ibias}
N 920 760 920 800 {lab=ibias}
C {devices/lab_pin.sym} 920 800 0 0 {name=l21 lab=ibias}
N 1000 640 1070 640 {lab=vss}
C {devices/lab_pin.sym} 1070 640 0 1 {name=l22 lab=vss}
N 1000 760 1000 790 {lab=vss}
N 1000 790 1000 830 {lab=vss}
C {devices/lab_pin.sym} 1000 830 0 0 {name=l23 lab=vss}
T {level shift, gives MC its VDS} 1145 510 0 0 0.2 0.2 {}
T {self-cascode, one unit} 1120 630 0 0 0.2 0.2 {}
T {one unit sinks 12.5 uA
through RLS1} 1120 750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 670 0 0 {name=RB
w=0.5e-6
l=96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1350 790 0 0 {name=CB
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 1350 585 1350 640 {lab=vbias_raw}
N 1350 700 1350 730 {lab=vbias}
N 1350 730 1350 760 {lab=vbias}
N 1350 730 1450 730 {lab=vbias}
N 1350 820 1350 850 {lab=vss}
C {devices/lab_pin.sym} 1350 850 0 0 {name=l24 lab=vss}
T {50 kohm vbias filter} 1500 650 0 0 0.2 0.2 {}
T {2 pF, 1.6 MHz corner with RB} 1480 780 0 0 0.2 0.2 {}
T {vsink replica} 60 950 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1080 0 0 {name=MP2
l=2u
w=90u
ng=18
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 1080 220 1050 {lab=vdd}
N 220 1050 220 1010 {lab=vdd}
C {devices/lab_pin.sym} 220 1010 0 0 {name=l25 lab=vdd}
N 180 1080 120 1080 {lab=pgate}
C {devices/lab_pin.sym} 120 1080 0 0 {name=l26 lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MSFR
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 1110 220 1140 {lab=sink_top}
N 220 1140 220 1170 {lab=sink_top}
N 220 1140 1000 1140 {lab=sink_top}
C {devices/lab_wire.sym} 600 1140 0 0 {name=l27 lab=sink_top}
N 180 1200 120 1200 {lab=vdd}
C {devices/lab_pin.sym} 120 1200 0 0 {name=l28 lab=vdd}
N 220 1200 290 1200 {lab=vss}
C {devices/lab_pin.sym} 290 1200 0 1 {name=l29 lab=vss}
T {9x MP0 gives 112.5 uA, and 100 uA of it
feeds the Msnk replica} 345 1055 0 0 0.2 0.2 {}
T {Msf replica with its gate at vdd copies the VDS of Msnk} 345 1185 0 0 0.2 0.2 {}
N 220 1230 220 1280 {lab=sink_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1340 0 0 {name=MS
l=0.5u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 1280 220 1310 {lab=sink_drain}
N 220 1340 220 1370 {lab=vss}
N 220 1370 220 1390 {lab=vss}
C {devices/lab_pin.sym} 220 1390 0 0 {name=l30 lab=vss}
N 180 1340 160 1340 {lab=vsink_raw}
N 160 1340 160 1450 {lab=vsink_raw}
N 160 1450 830 1450 {lab=vsink_raw}
T {Msnk replica, 2 fingers
at 50 uA each} 160 1475 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1255 0 0 {name=l31 lab=sink_drain}
N 830 1450 830 1225 {lab=vsink_raw}
N 830 1225 1000 1225 {lab=vsink_raw}
C {sg13g2_pr/rppd.sym} 1000 1170 0 0 {name=RLS2
w=0.5e-6
l=14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1280 0 0 {name=MN3C
l=1u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1400 0 0 {name=MN3
l=6u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1000 1200 1000 1225 {lab=vsink_raw}
N 1000 1225 1000 1250 {lab=vsink_raw}
N 1000 1225 1350 1225 {lab=vsink_raw}
C {devices/lab_wire.sym} 990 1225 0 0 {name=l32 lab=vsink_raw}
N 1000 1310 1000 1370 {lab=shift2_tap}
C {devices/lab_pin.sym} 1000 1340 0 1 {name=l33 lab=shift2_tap}
N 960 1280 920 1280 {lab=ibias}
N 920 1280 920 1400 {lab=ibias}
N 920 1400 960 1400 {lab=ibias}
N 920 1400 920 1440 {lab=ibias}
C {devices/lab_pin.sym} 920 1440 0 0 {name=l34 lab=ibias}
N 1000 1280 1070 1280 {lab=vss}
C {devices/lab_pin.sym} 1070 1280 0 1 {name=l35 lab=vss}
N 1000 1400 1000 1430 {lab=vss}
N 1000 1430 1000 1470 {lab=vss}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l36 lab=vss}
T {level shift, gives MSFR its VDS} 1145 1150 0 0 0.2 0.2 {}
T {self-cascode, one unit} 1120 1270 0 0 0.2 0.2 {}
T {one unit sinks 12.5 uA
through RLS2} 1120 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 1310 0 0 {name=RK
w=0.5e-6
l=96e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1350 1225 1350 1280 {lab=vsink_raw}
N 1350 1340 1350 1370 {lab=vsink}
N 1350 1370 1450 1370 {lab=vsink}
T {50 kohm vsink filter, 1.6 MHz corner with
CK in the output buffer} 1500 1290 0 0 0.2 0.2 {}
T {damped decoupling} 60 1630 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 850 1780 0 0 {name=CDB1
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 850 1890 0 1 {name=RDB1
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 850 1750 850 1720 {lab=vdd}
N 850 1810 850 1860 {lab=damp1}
C {devices/lab_pin.sym} 850 1835 0 0 {name=l38 lab=damp1}
N 850 1920 850 1950 {lab=vss}
T {damped supply decoupling, 8.4 pF} 750 1770 0 1 0.2 0.2 {}
T {10 ohm, four in parallel damp
the bond wire resonance} 700 1870 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 1780 0 0 {name=CDB2
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1150 1890 0 0 {name=RDB2
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1150 1750 1150 1720 {lab=vdd}
N 1150 1810 1150 1860 {lab=damp2}
C {devices/lab_pin.sym} 1150 1835 0 0 {name=l39 lab=damp2}
N 1150 1920 1150 1950 {lab=vss}
T {damped supply decoupling, 8.4 pF} 1260 1770 0 0 0.2 0.2 {}
T {10 ohm, four in parallel damp
the bond wire resonance} 1300 1870 0 0 0.2 0.2 {}
N 850 1720 1150 1720 {lab=vdd}
N 850 1950 1150 1950 {lab=vss}
C {devices/lab_wire.sym} 1000 1720 0 0 {name=l40 lab=vdd}
C {devices/lab_wire.sym} 1000 1950 0 0 {name=l41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 2110 0 0 {name=CDB3
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 850 2220 0 1 {name=RDB3
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 850 2080 850 2050 {lab=vdd}
N 850 2140 850 2190 {lab=damp3}
C {devices/lab_pin.sym} 850 2165 0 0 {name=l42 lab=damp3}
N 850 2250 850 2280 {lab=vss}
T {damped supply decoupling, 8.4 pF} 750 2100 0 1 0.2 0.2 {}
T {10 ohm, four in parallel damp
the bond wire resonance} 700 2200 0 1 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1150 2110 0 0 {name=CDB4
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1150 2220 0 0 {name=RDB4
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1150 2080 1150 2050 {lab=vdd}
N 1150 2140 1150 2190 {lab=damp4}
C {devices/lab_pin.sym} 1150 2165 0 0 {name=l43 lab=damp4}
N 1150 2250 1150 2280 {lab=vss}
T {damped supply decoupling, 8.4 pF} 1260 2100 0 0 0.2 0.2 {}
T {10 ohm, four in parallel damp
the bond wire resonance} 1300 2200 0 0 0.2 0.2 {}
N 850 2050 1150 2050 {lab=vdd}
N 850 2280 1150 2280 {lab=vss}
C {devices/lab_wire.sym} 1000 2050 0 0 {name=l44 lab=vdd}
C {devices/lab_wire.sym} 1000 2280 0 0 {name=l45 lab=vss}
N 1150 1720 1250 1720 {lab=vdd}
N 1150 2280 1250 2280 {lab=vss}
N 1150 2280 1150 2280 {lab=vss}
