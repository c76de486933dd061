v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -120 0 0 {name=p1 lab=tank}
C {devices/iopin.sym} 760 200 0 0 {name=p2 lab=rf_out}
C {devices/ipin.sym} 100 60 0 0 {name=p3 lab=vsink}
C {devices/iopin.sym} 1200 -70 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 1200 70 0 0 {name=p5 lab=vss}
T {source follower} 80 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=Msf
l=0.13u
w=140u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=Msnk
l=0.5u
w=140u
ng=70
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 100 -120 180 -120 {lab=tank}
N 100 60 180 60 {lab=vsink}
N 220 -150 220 -170 {lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l1 lab=vdd}
N 220 -120 290 -120 {lab=vss}
C {devices/lab_pin.sym} 290 -120 0 1 {name=l2 lab=vss}
N 220 -90 220 -30 {lab=src}
N 220 -30 220 30 {lab=src}
N 220 -30 700 -30 {lab=src}
C {devices/lab_wire.sym} 460 -30 0 0 {name=l3 lab=src}
N 220 60 220 90 {lab=vss}
N 220 90 220 130 {lab=vss}
C {devices/lab_pin.sym} 220 130 0 0 {name=l4 lab=vss}
T {gm + gmb 38 mS at 3.5 mA, wide so VGS
stays near 0.75 V at ss_cold} 350 -140 0 0 0.2 0.2 {}
T {70 replica fingers of 2u/0.5u at 50 uA each
give 3.5 mA at tt} 320 45 0 0 0.2 0.2 {}
T {output coupling} 640 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cout
model=cap_cmim
w=64e-6
l=64e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 700 130 0 0 {name=Rout
w=20e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 700 30 700 100 {lab=out_plate}
C {devices/lab_pin.sym} 700 65 0 1 {name=l5 lab=out_plate}
N 700 160 700 200 {lab=rf_out}
N 700 200 760 200 {lab=rf_out}
T {6.1 pF (11 ohm at 2.44 GHz) holds mu above 1
at 0.1 GHz and S22 below -10 dB} 810 -25 0 0 0.2 0.2 {}
T {10 ohm toward the pad keeps mu above 1
with up to 0.25 nH of vss bond wire} 850 105 0 0 0.2 0.2 {}
T {decoupling} 1160 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CDO
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
N 1200 -30 1200 -70 {lab=vdd}
N 1200 30 1200 70 {lab=vss}
T {supply decoupling at the follower drain, 8.4 pF} 1310 -10 0 0 0.2 0.2 {}
