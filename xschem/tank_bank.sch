v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=tank}
C {devices/ipin.sym} -400 -280 0 0 {name=p2 lab=en_mid}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=en_mid_b}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=en_low}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=en_low_b}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p7 lab=vss}
T {C2 branch, on in 3.5 and 2.4 GHz modes} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C2
model=cap_cmim
w=23.7e-6
l=23.7e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=tank}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=mid}
T {0.84 pF, puts the 1.5 nH tank at 3.5 GHz on the extracted LNA} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MS3
l=0.13u
w=160u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l4 lab=mid_g}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l6 lab=vss}
T {Ron 6 ohm at ss_hot, with MS4 holds bank Q above 9} 130 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RG3
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 lab=en_mid}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 lab=mid_g}
T {20 kohm, off gate floats at RF} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RH3
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 120 0 0 {name=l9 lab=en_mid_b}
C {devices/lab_pin.sym} 0 180 0 0 {name=l10 lab=mid}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RL3
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 270 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 0 330 0 0 {name=l12 lab=vss}
T {RH3 and RL3 hold an off drain at vdd/2, not vdd,
so the tank swing keeps VDS below 1.5 V} 50 280 0 0 0.2 0.2 {}
T {C3 branch, on in 2.4 GHz mode only} 600 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C3
model=cap_cmim
w=32.0e-6
l=32.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l13 lab=tank}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l14 lab=low}
T {1.54 pF, with C2 puts the tank at 2.44 GHz} 650 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MS4
l=0.13u
w=240u
ng=120
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l15 lab=low}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l16 lab=low_g}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l18 lab=vss}
T {Ron 4.2 ohm at ss_hot: bank Q above 9 with the 1.54 pF C3} 730 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RG4
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=en_low}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=low_g}
T {20 kohm, off gate floats at RF} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 150 0 0 {name=RH4
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 120 0 0 {name=l21 lab=en_low_b}
C {devices/lab_pin.sym} 600 180 0 0 {name=l22 lab=low}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RL4
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 270 0 0 {name=l23 lab=low}
C {devices/lab_pin.sym} 600 330 0 0 {name=l24 lab=vss}
T {31 kohm each, about 20 uA when off} 650 280 0 0 0.2 0.2 {}
T {de-Q branch, on in 5.2 GHz mode only} 1200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RQ
w=4e-6
l=3.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l25 lab=tank}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l26 lab=dq_r}
T {264 ohm with CQ: 374 ohm and 50 fF
across the tank at 5.25 GHz} 1250 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 0 0 {name=CQ
model=cap_cmim
w=11.0e-6
l=11.0e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -180 0 0 {name=l27 lab=dq_r}
C {devices/lab_pin.sym} 1200 -120 0 0 {name=l28 lab=dq}
T {0.18 pF, with RQ de-Qs the 5.2 GHz tank,
so mu stays above 1 at ff_cold} 1250 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS5
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l29 lab=dq}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=dq_g}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 lab=vss}
T {Ron 10 ohm at ss_hot, small next to RQ} 1330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=RG5
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l33 lab=en_mid_b}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l34 lab=dq_g}
T {20 kohm, off gate floats at RF} 1250 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RH5
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l35 lab=en_mid}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l36 lab=dq}
C {sg13g2_pr/rppd.sym} 1200 450 0 0 {name=RL5
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l37 lab=dq}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l38 lab=vss}
T {hold divider, as RH3 and RL3} 1250 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CDT
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l102 lab=vss}
T {supply decoupling at the return of Ld, 8.4 pF} 1760 50 0 0 0.2 0.2 {}
