v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chotune input stage with switched aux path} -100 -440 0 0 0.4 0.4 {}
T {input coupling and bias} -100 -340 0 0 0.3 0.3 {}
T {main path and cascode} 480 -340 0 0 0.3 0.3 {}
T {switched aux path} 820 -340 0 0 0.3 0.3 {}
T {aux_s hold} 1200 -340 0 0 0.3 0.3 {}
T {decoupling} 1560 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mcas
l=0.13u
w=200u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -230 620 -300 {lab=tank}
N 620 -300 700 -300 {lab=tank}
N 580 -200 520 -200 {lab=vdd}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l1 lab=vdd}
N 620 -200 690 -200 {lab=vss}
C {devices/lab_pin.sym} 690 -200 0 1 {name=l2 lab=vss}
T {Cascode with 80 unit fingers, as the bias replica assumes.
It puts 130 fF on tank} 700 -262 0 0 0.2 0.2 {}
N 620 -170 620 -100 {lab=cas}
N 620 -100 620 -30 {lab=cas}
N 620 -100 900 -100 {lab=cas}
C {devices/lab_wire.sym} 720 -100 0 0 {name=l3 lab=cas}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M1
l=0.13u
w=160u
ng=64
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 0 580 0 {lab=g1}
C {devices/lab_wire.sym} 420 0 0 0 {name=l4 lab=g1}
N 620 0 690 0 {lab=vss}
C {devices/lab_pin.sym} 690 0 0 1 {name=l5 lab=vss}
N 620 30 620 400 {lab=src}
N 620 400 900 400 {lab=src}
N 560 400 620 400 {lab=src}
T {Main device. 64 unit fingers (2.5u) carry
5 mA at tt for 44 mS. Fewer than 80 fingers
give more real part per nH of Ls} 340 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=M2
l=0.13u
w=50u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 900 -100 900 -30 {lab=cas}
N 760 50 760 0 {lab=g1}
N 760 0 860 0 {lab=g1}
C {devices/lab_wire.sym} 830 0 0 0 {name=l6 lab=g1}
N 900 0 990 0 {lab=vss}
C {devices/lab_pin.sym} 990 0 0 1 {name=l7 lab=vss}
N 900 30 900 130 {lab=aux_s}
N 900 130 900 170 {lab=aux_s}
N 760 110 760 130 {lab=aux_s}
N 760 130 900 130 {lab=aux_s}
N 900 130 1250 130 {lab=aux_s}
C {devices/lab_wire.sym} 1010 130 0 0 {name=l8 lab=aux_s}
T {Aux device. 20 unit fingers
carry 1.45 mA for 13 mS when on} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 1 {name=MS1
l=0.13u
w=150u
ng=60
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 200 1000 200 {lab=ms1_g}
N 1000 200 1000 240 {lab=ms1_g}
C {devices/lab_wire.sym} 990 200 0 0 {name=l9 lab=ms1_g}
N 900 200 830 200 {lab=vss}
C {devices/lab_pin.sym} 830 200 0 0 {name=l10 lab=vss}
N 900 230 900 400 {lab=src}
T {Aux switch, 6.2 ohm at ss_hot.
A wider one adds off capacitance at g1} 640 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 80 0 0 {name=Caux
model=cap_cmim
w=7.0e-6
l=7.0e-6
m=1
spiceprefix=X}
T {0.08 pF, puts the 3.5 GHz match null near
3.6 GHz on the extracted LNA; 6 to 9 um keep S11
at or below -10 dB over the channel} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 270 0 0 {name=Rs1
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 300 1000 360 {lab=en_mid}
N 1000 360 1060 360 {lab=en_mid}
T {23 kohm gate resistor of its own
so the off gate floats at RF} 1150 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1250 70 2 1 {name=Rh1
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1250 100 1250 130 {lab=aux_s}
N 1250 40 1250 -40 {lab=en_mid_b}
N 1250 -40 1150 -40 {lab=en_mid_b}
T {holds aux_s at vdd/2 with RL1 while the aux path is off} 1265 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 60 0 0 {name=Cdc
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
N 200 30 200 0 {lab=g1}
N 200 90 200 220 {lab=lg_b}
N 200 220 0 220 {lab=lg_b}
T {5 pF DC block with its bottom plate on lg_b} 215 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -40 -100 2 1 {name=Rg
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N -40 -70 -40 0 {lab=g1}
N -40 0 200 0 {lab=g1}
N -40 -130 -40 -170 {lab=vbias}
N -40 -170 -120 -170 {lab=vbias}
T {47 kohm bias feed, under
0.4 % of the output noise} -200 -110 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 220 0 1 {name=p1 lab=lg_b}
C {devices/iopin.sym} 560 400 0 1 {name=p2 lab=src}
C {devices/iopin.sym} 700 -300 0 0 {name=p3 lab=tank}
C {devices/ipin.sym} -120 -170 0 0 {name=p4 lab=vbias}
C {devices/ipin.sym} 1060 360 0 1 {name=p5 lab=en_mid}
C {devices/ipin.sym} 1150 -40 0 0 {name=p6 lab=en_mid_b}
C {devices/iopin.sym} 1560 -270 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} 1560 -130 0 1 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 1250 190 0 0 {name=RL1
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1250 130 1250 160 {lab=aux_s}
C {devices/lab_pin.sym} 1250 220 0 0 {name=l11 lab=vss}
T {holds an off aux_s at vdd/2 with Rh1} 1265 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 -200 0 0 {name=CDI
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
N 1560 -270 1650 -270 {lab=vdd}
N 1650 -270 1650 -230 {lab=vdd}
N 1650 -170 1650 -130 {lab=cdi}
C {devices/lab_wire.sym} 1650 -140 0 0 {name=l12 lab=cdi}
T {8.4 pF supply decoupling at the cascode gate} 1665 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 -100 0 0 {name=RDI
w=67e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1650 -70 1650 -40 {lab=vss}
N 1650 -40 1560 -40 {lab=vss}
N 1560 -130 1560 -40 {lab=vss}
T {3 ohm in series damps CDI against the vdd bond wire} 1665 -90 0 0 0.2 0.2 {}
