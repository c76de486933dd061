v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mcas
l=0.13u
w=200u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 lab=tank}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 lab=cas}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vss}
T {cascode, 80 unit fingers as the bias replica assumes, 130 fF on tank} 60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=160u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=cas}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 lab=g1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l7 lab=src}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {main, 64 unit fingers (2.5u) carry 5 mA at tt for 44 mS. Fewer than 80 fingers give more real part per nH of Ls} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2
l=0.13u
w=50u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l9 lab=cas}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10 lab=g1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l11 lab=aux_s}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {aux, 20 unit fingers carry 1.45 mA for 13 mS when on} 1060 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MS1
l=0.13u
w=150u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l13 lab=aux_s}
C {devices/lab_pin.sym} 980 300 0 0 {name=l14 lab=ms1_g}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l15 lab=src}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l16 lab=vss}
T {aux switch, 6.2 ohm at ss_hot. A wider one adds off capacitance at g1} 1060 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -300 0 0 {name=Caux
model=cap_cmim
w=12.0e-6
l=12.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l17 lab=g1}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l18 lab=aux_s}
T {0.22 pF, 3.5 GHz match centred on the extracted LNA} 1040 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=Rs1
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l19 lab=ms1_g}
C {devices/lab_pin.sym} 2000 330 0 0 {name=l20 lab=en_mid}
T {23 kohm gate resistor of its own, so the off gate floats at RF} 2040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=Rh1
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l21 lab=aux_s}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l22 lab=en_mid_b}
T {with RL1 holds aux_s at vdd/2 while the aux path is off} 2040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 0 0 0 {name=Cdc
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -1000 -30 0 0 {name=l23 lab=g1}
C {devices/lab_pin.sym} -1000 30 0 0 {name=l24 lab=lg_b}
T {5 pF DC block, bottom plate on lg_b} -960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1000 300 0 0 {name=Rg
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -1000 270 0 0 {name=l25 lab=g1}
C {devices/lab_pin.sym} -1000 330 0 0 {name=l26 lab=vbias}
T {47 kohm bias feed, under 0.4 % of the output noise} -960 230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -2400 -300 0 0 {name=p1 lab=lg_b}
C {devices/iopin.sym} -2400 -280 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -2400 -260 0 0 {name=p3 lab=tank}
C {devices/ipin.sym} -2400 -240 0 0 {name=p4 lab=vbias}
C {devices/ipin.sym} -2400 -220 0 0 {name=p5 lab=en_mid}
C {devices/ipin.sym} -2400 -200 0 0 {name=p6 lab=en_mid_b}
C {devices/iopin.sym} -2400 -180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -2400 -160 0 0 {name=p8 lab=vss}
T {Chotune input stage with switched aux path} -2400 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=RL1
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l101 lab=aux_s}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l102 lab=vss}
T {with Rh1 holds an off aux_s at vdd/2} 2960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 300 0 0 {name=CDI
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 3000 330 0 1 {name=l104 lab=vss}
T {supply decoupling at the cascode gate, 8.4 pF} 2960 350 0 0 0.2 0.2 {}
