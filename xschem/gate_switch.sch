v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C1
model=cap_cmim
w=17.0e-6
l=17.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=rf_in}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=sw}
T {0.43 pF across Lg with MS2 on. Small, because the coil and switch loss grow as k squared} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MS2
l=0.13u
w=130u
ng=52
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l3 lab=sw}
C {devices/lab_pin.sym} -40 0 0 0 {name=l4 lab=ms2_g}
C {devices/lab_pin.sym} 0 30 0 0 {name=l5 lab=lg_b}
C {devices/lab_pin.sym} 0 0 0 0 {name=l6 lab=vss}
T {7.7 ohm at ss_hot as drawn, leaves 46 fF across Lg when off} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rs2
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l7 lab=ms2_g}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l8 lab=en_low}
T {23 kohm gate resistor of its own, so the off gate floats at RF} 1040 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -300 0 0 {name=Rh2
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 -330 0 0 {name=l9 lab=sw}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l10 lab=en_low_b}
T {switch node high when off, at 0 V when on} 1040 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=Rdc
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l11 lab=lg_b}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l12 lab=vss}
T {47 kohm, holds lg_b, Lg and rf_in at 0 V} 1040 230 0 0 0.2 0.2 {}
C {devices/iopin.sym} -500 -300 0 0 {name=p1 lab=rf_in}
C {devices/iopin.sym} -500 -280 0 0 {name=p2 lab=lg_b}
C {devices/ipin.sym} -500 -260 0 0 {name=p3 lab=en_low}
C {devices/ipin.sym} -500 -240 0 0 {name=p4 lab=en_low_b}
C {devices/iopin.sym} -500 -220 0 0 {name=p5 lab=vss}
T {Chotune gate coil switch} -500 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=Rl2
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l101 lab=sw}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l102 lab=vss}
T {with Rh2 holds an off switch node at vdd/2} 1960 -250 0 0 0.2 0.2 {}
