v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 100 -120 0 0 {name=p1 lab=tank}
C {devices/iopin.sym} 760 200 0 0 {name=p2 lab=rf_out}
C {devices/ipin.sym} 100 60 0 0 {name=p3 lab=vsink}
C {devices/iopin.sym} 1200 -70 0 0 {name=p4 lab=vdd_out}
C {devices/iopin.sym} 1700 200 0 0 {name=p5 lab=vss_out}
C {devices/iopin.sym} 1600 60 0 0 {name=p6 lab=vss}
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
N 100 60 140 60 {lab=vsink}
N 140 60 180 60 {lab=vsink}
N 220 -150 220 -170 {lab=vdd_out}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l1 lab=vdd_out}
N 220 -120 290 -120 {lab=vss}
C {devices/lab_pin.sym} 290 -120 0 1 {name=l2 lab=vss}
N 220 -90 220 -30 {lab=src}
N 220 -30 220 30 {lab=src}
N 220 -30 700 -30 {lab=src}
C {devices/lab_wire.sym} 460 -30 0 0 {name=l3 lab=src}
N 220 60 290 60 {lab=vss}
C {devices/lab_pin.sym} 290 60 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 140 180 0 0 {name=CK
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
N 140 60 140 150 {lab=vsink}
N 140 210 140 240 {lab=vss_out}
N 140 240 220 240 {lab=vss_out}
N 220 90 220 240 {lab=vss_out}
N 220 240 290 240 {lab=vss_out}
C {devices/lab_pin.sym} 290 240 0 1 {name=l5 lab=vss_out}
T {gm + gmb 38 mS at 3.5 mA, wide so VGS
stays near 0.75 V at ss_cold} 350 -140 0 0 0.2 0.2 {}
T {70 replica fingers of 2u/0.5u at 50 uA each
give 3.5 mA at tt} 320 45 0 0 0.2 0.2 {}
T {2 pF (33 ohm at 2.44 GHz) holds the sink's
gate to its source at RF} 170 165 0 0 0.2 0.2 {}
T {output coupling} 640 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cout
model=cap_cmim
w=64e-6
l=64e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 700 130 0 0 {name=Rout
w=80e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 700 30 700 100 {lab=out_plate}
C {devices/lab_pin.sym} 700 65 0 1 {name=l6 lab=out_plate}
N 700 160 700 200 {lab=rf_out}
N 700 200 760 200 {lab=rf_out}
T {6.1 pF (11 ohm at 2.44 GHz) holds mu above 1
at 0.1 GHz and S22 below -10 dB} 810 -25 0 0 0.2 0.2 {}
T {2.5 ohm toward the pad, since the load
current returns on vss_out and no longer
through the vss bond wire} 850 105 0 0 0.2 0.2 {}
T {damped decoupling} 1160 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CDO1
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1200 130 0 0 {name=RDO1
w=66.7e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 -30 1200 -70 {lab=vdd_out}
N 1200 30 1200 100 {lab=cdo1}
C {devices/lab_pin.sym} 1200 65 0 0 {name=l7 lab=cdo1}
N 1200 160 1200 200 {lab=vss_out}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CDO2
model=cap_cmim
w=75e-6
l=75e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1400 130 0 0 {name=RDO2
w=66.7e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1400 -30 1400 -70 {lab=vdd_out}
N 1400 30 1400 100 {lab=cdo2}
C {devices/lab_pin.sym} 1400 65 0 0 {name=l8 lab=cdo2}
N 1400 160 1400 200 {lab=vss_out}
N 1200 -70 1400 -70 {lab=vdd_out}
N 1200 200 1400 200 {lab=vss_out}
C {devices/lab_wire.sym} 1300 -70 0 0 {name=l9 lab=vdd_out}
T {8.4 pF each from vdd_out to vss_out,
the largest MIM the deck allows} 1230 -45 0 0 0.2 0.2 {}
T {3 ohm each damps the output supply
and its bond wires} 1230 115 0 0 0.2 0.2 {}
T {grounds} 1560 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 1600 130 0 0 {name=Rjoin
w=8e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 60 1600 100 {lab=vss}
N 1400 200 1600 200 {lab=vss_out}
N 1600 160 1600 200 {lab=vss_out}
N 1600 200 1700 200 {lab=vss_out}
C {devices/lab_wire.sym} 1500 200 0 0 {name=l10 lab=vss_out}
T {25 ohm, the only DC path between the grounds,
damps the vss bond wire resonance} 1630 115 0 0 0.2 0.2 {}
