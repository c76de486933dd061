v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Chotune gate coil switch} 0 -420 0 0 0.4 0.4 {}
T {gate capacitor switch} 160 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=C1
model=cap_cmim
w=18.5e-6
l=18.5e-6
m=1
spiceprefix=X}
N 160 -260 300 -260 {lab=rf_in}
N 300 -260 300 -230 {lab=rf_in}
T {0.51 pF across Lg with MS2 on.
Small, because the coil and switch
loss grow as k squared} 430 -232 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MS2
l=0.13u
w=130u
ng=52
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 300 -170 300 -100 {lab=sw}
N 300 -100 300 -30 {lab=sw}
N 300 -100 800 -100 {lab=sw}
C {devices/lab_wire.sym} 400 -100 0 0 {name=l1 lab=sw}
N 300 0 370 0 {lab=vss}
C {devices/lab_pin.sym} 370 0 0 1 {name=l2 lab=vss}
T {7.8 ohm at ss_hot as drawn
leaves 46 fF across Lg when off} 420 -40 0 0 0.2 0.2 {}
T {gate feed} 20 200 0 0 0.3 0.3 {}
N 260 0 160 0 {lab=ms2_g}
N 160 0 160 250 {lab=ms2_g}
C {devices/lab_wire.sym} 240 0 0 0 {name=l3 lab=ms2_g}
C {sg13g2_pr/rppd.sym} 160 280 0 0 {name=Rs2
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 160 310 160 350 {lab=en_low}
N 160 350 60 350 {lab=en_low}
T {23 kohm gate resistor of its own
so the off gate floats at RF} 310 260 0 0 0.2 0.2 {}
T {switch node hold} 760 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -160 2 1 {name=Rh2
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -190 800 -260 {lab=en_low_b}
N 800 -260 660 -260 {lab=en_low_b}
N 800 -130 800 -100 {lab=sw}
T {switch node high when off and at 0 V when on} 820 -230 0 0 0.2 0.2 {}
T {lg_b DC return} 520 60 0 0 0.3 0.3 {}
N 300 30 300 120 {lab=lg_b}
N 300 120 560 120 {lab=lg_b}
N 560 120 760 120 {lab=lg_b}
N 560 120 560 150 {lab=lg_b}
C {sg13g2_pr/rppd.sym} 560 180 0 0 {name=Rdc
w=0.5e-6
l=90e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {47 kohm that holds lg_b at 0 V,
and lg_m and rf_in through the coils} 700 160 0 0 0.2 0.2 {}
C {devices/iopin.sym} 160 -260 0 1 {name=p1 lab=rf_in}
C {devices/iopin.sym} 760 120 0 0 {name=p2 lab=lg_b}
C {devices/ipin.sym} 60 350 0 0 {name=p3 lab=en_low}
C {devices/ipin.sym} 660 -260 0 0 {name=p4 lab=en_low_b}
C {devices/iopin.sym} 560 210 0 1 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 800 -40 0 0 {name=Rl2
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 -100 800 -70 {lab=sw}
C {devices/lab_pin.sym} 800 -10 0 0 {name=l4 lab=vss}
T {holds an off switch node at vdd/2 with Rh2} 820 15 0 0 0.2 0.2 {}
T {Lgb tap switch} 1520 -330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MS6
l=0.13u
w=80u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1720 -30 1720 -260 {lab=lg_m}
N 1720 -260 1580 -260 {lab=lg_m}
N 1720 0 1790 0 {lab=vss}
C {devices/lab_pin.sym} 1790 0 0 1 {name=l5 lab=vss}
N 1720 30 1720 120 {lab=lg_b}
N 1720 120 1820 120 {lab=lg_b}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l6 lab=lg_b}
T {Shorts Lgb in the 5.2 GHz codes,
11.3 ohm at ss_hot as drawn. Both ends
sit at 0 V through the coils, so it
needs no hold resistors} 1820 -80 0 0 0.2 0.2 {}
N 1680 0 1580 0 {lab=ms6_g}
N 1580 0 1580 250 {lab=ms6_g}
C {devices/lab_wire.sym} 1660 0 0 0 {name=l7 lab=ms6_g}
C {sg13g2_pr/rppd.sym} 1580 280 0 0 {name=Rs6
w=0.5e-6
l=45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1580 310 1580 350 {lab=en_mid_b}
N 1580 350 1480 350 {lab=en_mid_b}
T {23 kohm, as Rs2, so the off gate floats at RF} 1620 270 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1580 -260 0 1 {name=p6 lab=lg_m}
C {devices/ipin.sym} 1480 350 0 0 {name=p7 lab=en_mid_b}
