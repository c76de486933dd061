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
w=140u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 lab=tank}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=src}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vss}
T {gm + gmb 38 mS at 3.5 mA, wide so VGS
stays near 0.75 V at ss_cold} 130 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=Msnk
l=0.5u
w=140u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 20 0 1 {name=l5 lab=src}
C {devices/lab_pin.sym} -20 50 0 0 {name=l6 lab=vsink}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
T {bias replica unit: 70 fingers of 2u/0.5u,
50 uA each, 3.5 mA at tt} 130 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -150 0 0 {name=Cout
model=cap_cmim
w=64e-6
l=64e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -180 0 0 {name=l9 lab=src}
C {devices/lab_pin.sym} 400 -120 0 0 {name=l10 lab=out_plate}
T {6.1 pF, 11 ohm at 2.44 GHz: holds mu above 1
at 0.1 GHz and S22 below -10 dB} 450 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CDO
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -180 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 800 -120 0 1 {name=l102 lab=vss}
T {supply decoupling at the follower drain, 8.4 pF} 760 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=Rout
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 70 0 1 {name=l111 lab=out_plate}
C {devices/lab_pin.sym} 400 130 0 1 {name=l112 lab=rf_out}
T {10 ohm toward the pad: keeps mu above 1 with up to 0.25 nH of vss bond wire} 360 150 0 0 0.2 0.2 {}
