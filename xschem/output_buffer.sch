v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=tank}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=rf_out}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=vsink}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=Msf
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=tank}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=src}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vss}
T {gm + gmb 25 mS at 2.5 mA, wide so VGS
stays at 0.73 V at ss_cold} 130 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=Msnk
l=0.5u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 20 0 1 {name=l5 lab=src}
C {devices/lab_pin.sym} -20 50 0 0 {name=l6 lab=vsink}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
T {bias replica unit: 50 fingers of 2u/0.5u,
50 uA each, 2.5 mA at tt} 130 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=Cout
model=cap_cmim
w=52e-6
l=52e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l9 lab=src}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l10 lab=rf_out}
T {4.1 pF, 16 ohm at 2.44 GHz keeps S22
below -10 dB at ff_cold} 450 -170 0 0 0.2 0.2 {}
