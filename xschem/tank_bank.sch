v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=tank}
C {devices/ipin.sym} -700 -170 0 0 {name=p2 lab=en_mid}
C {devices/ipin.sym} -700 -140 0 0 {name=p3 lab=en_mid_b}
C {devices/ipin.sym} -700 -110 0 0 {name=p4 lab=en_low}
C {devices/ipin.sym} -700 -80 0 0 {name=p5 lab=en_low_b}
C {devices/iopin.sym} -700 -50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -700 -20 0 0 {name=p7 lab=vss}
T {C2 branch} -60 -250 0 0 0.35 0.35 {}
T {on in the 3.5 and 2.4 GHz modes} -60 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -130 0 0 {name=C2
model=cap_cmim
w=24.0e-6
l=24.0e-6
m=1
spiceprefix=X
}
N 200 -160 200 -190 {lab=tank}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l1 lab=tank}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=MS3
l=0.13u
w=168u
ng=84
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 -100 200 -65 {lab=mid}
N 200 -65 200 -30 {lab=mid}
N 200 -65 700 -65 {lab=mid}
C {devices/lab_wire.sym} 460 -65 0 0 {name=l2 lab=mid}
N 200 0 200 30 {lab=vss}
N 200 30 200 60 {lab=vss}
C {devices/lab_pin.sym} 200 60 0 0 {name=l3 lab=vss}
C {sg13g2_pr/rppd.sym} 60 -60 0 1 {name=RG3
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 60 -30 60 0 {lab=mid_g}
N 60 0 160 0 {lab=mid_g}
C {devices/lab_wire.sym} 130 0 0 0 {name=l4 lab=mid_g}
N 60 -90 60 -120 {lab=en_mid}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l5 lab=en_mid}
C {sg13g2_pr/rppd.sym} 700 -130 0 0 {name=RH3
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RL3
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 700 -160 700 -190 {lab=en_mid_b}
C {devices/lab_pin.sym} 700 -190 0 0 {name=l6 lab=en_mid_b}
N 700 -100 700 -65 {lab=mid}
N 700 -65 700 -30 {lab=mid}
N 700 30 700 60 {lab=vss}
C {devices/lab_pin.sym} 700 60 0 0 {name=l7 lab=vss}
T {0.86 pF, puts the 1.4 nH tank at 3.5 GHz
on the extracted LNA} 330 -150 0 0 0.2 0.2 {}
T {Ron 5.7 ohm at ss_hot, with MS4
holds bank Q above 9} 330 -10 0 0 0.2 0.2 {}
T {20 kohm, off gate floats at RF} -80 -70 0 1 0.2 0.2 {}
T {RH3 and RL3 hold an off drain at vdd/2, not vdd,
so the tank swing keeps VDS below 1.5 V} 830 -55 0 0 0.2 0.2 {}
T {C3 branch} -60 200 0 0 0.35 0.35 {}
T {on in the 2.4 GHz mode only} -60 235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 320 0 0 {name=C3
model=cap_cmim
w=33.0e-6
l=33.0e-6
m=1
spiceprefix=X
}
N 200 290 200 260 {lab=tank}
C {devices/lab_pin.sym} 200 260 0 0 {name=l8 lab=tank}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 450 0 0 {name=MS4
l=0.13u
w=248u
ng=124
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 350 200 385 {lab=low}
N 200 385 200 420 {lab=low}
N 200 385 700 385 {lab=low}
C {devices/lab_wire.sym} 460 385 0 0 {name=l9 lab=low}
N 200 450 200 480 {lab=vss}
N 200 480 200 510 {lab=vss}
C {devices/lab_pin.sym} 200 510 0 0 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 60 390 0 1 {name=RG4
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 60 420 60 450 {lab=low_g}
N 60 450 160 450 {lab=low_g}
C {devices/lab_wire.sym} 130 450 0 0 {name=l11 lab=low_g}
N 60 360 60 330 {lab=en_low}
C {devices/lab_pin.sym} 60 330 0 0 {name=l12 lab=en_low}
C {sg13g2_pr/rppd.sym} 700 320 0 0 {name=RH4
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 700 450 0 0 {name=RL4
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 700 290 700 260 {lab=en_low_b}
C {devices/lab_pin.sym} 700 260 0 0 {name=l13 lab=en_low_b}
N 700 350 700 385 {lab=low}
N 700 385 700 420 {lab=low}
N 700 480 700 510 {lab=vss}
C {devices/lab_pin.sym} 700 510 0 0 {name=l14 lab=vss}
T {1.63 pF, with C2 puts the tank
at 2.46 GHz on the extracted LNA} 330 300 0 0 0.2 0.2 {}
T {Ron 4.1 ohm at ss_hot keeps the bank Q
above 9 with the 1.63 pF C3} 330 440 0 0 0.2 0.2 {}
T {20 kohm, off gate floats at RF} -80 380 0 1 0.2 0.2 {}
T {31 kohm each, about 20 uA when off} 830 395 0 0 0.2 0.2 {}
T {de-Q branch} -60 650 0 0 0.35 0.35 {}
T {on in the 5.2 GHz mode only} -60 685 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 900 0 0 {name=CQ
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 200 770 0 0 {name=RQ
w=4e-6
l=6.0e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 200 740 200 710 {lab=tank}
C {devices/lab_pin.sym} 200 710 0 0 {name=l15 lab=tank}
N 200 800 200 870 {lab=dq_r}
C {devices/lab_pin.sym} 200 835 0 0 {name=l16 lab=dq_r}
T {407 ohm, with CQ it looks like 432 ohm
and 17 fF across the tank at 5.25 GHz;
7.5 um left mu 0.95 with 2 nH of vdd wire} 340 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 1030 0 0 {name=MS5
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 930 200 965 {lab=dq}
N 200 965 200 1000 {lab=dq}
N 200 965 700 965 {lab=dq}
C {devices/lab_wire.sym} 460 965 0 0 {name=l17 lab=dq}
N 200 1030 200 1060 {lab=vss}
N 200 1060 200 1090 {lab=vss}
C {devices/lab_pin.sym} 200 1090 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 60 970 0 1 {name=RG5
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 60 1000 60 1030 {lab=dq_g}
N 60 1030 160 1030 {lab=dq_g}
C {devices/lab_wire.sym} 130 1030 0 0 {name=l19 lab=dq_g}
N 60 940 60 910 {lab=en_mid_b}
C {devices/lab_pin.sym} 60 910 0 0 {name=l20 lab=en_mid_b}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=RH5
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 700 1030 0 0 {name=RL5
w=0.5e-6
l=60e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 700 870 700 840 {lab=en_mid}
C {devices/lab_pin.sym} 700 840 0 0 {name=l21 lab=en_mid}
N 700 930 700 965 {lab=dq}
N 700 965 700 1000 {lab=dq}
N 700 1060 700 1090 {lab=vss}
C {devices/lab_pin.sym} 700 1090 0 0 {name=l22 lab=vss}
T {0.30 pF, large beside RQ so that the branch
de-Qs the 5.2 GHz tank (mu above 1 at ff_cold)
with little C, the peak near 4.96 GHz} 330 880 0 0 0.2 0.2 {}
T {Ron 10 ohm at ss_hot, small next to RQ} 330 1020 0 0 0.2 0.2 {}
T {20 kohm, off gate floats at RF} -80 960 0 1 0.2 0.2 {}
T {hold divider, as RH3 and RL3} 830 975 0 0 0.2 0.2 {}
T {damped decoupling} 1500 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1560 -100 0 0 {name=CDT
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
N 1560 -130 1560 -170 {lab=vdd}
C {devices/lab_pin.sym} 1560 -170 0 0 {name=l23 lab=vdd}
N 1560 -70 1560 -30 {lab=cdt}
C {devices/lab_wire.sym} 1560 -50 0 0 {name=l24 lab=cdt}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=RDT
w=67e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1560 30 1560 60 {lab=vss}
C {devices/lab_pin.sym} 1560 60 0 0 {name=l25 lab=vss}
T {supply decoupling at the return of Ld, 8.4 pF} 1690 -110 0 0 0.2 0.2 {}
T {3 ohm, damps the supply resonance
with the bond wires} 1690 -10 0 0 0.2 0.2 {}
