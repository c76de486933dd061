v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 -190 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 60 90 0 0 {name=p2 lab=vss}
T {damped decoupling} 60 -330 0 0 0.35 0.35 {}
T {extra supply decoupling of the core} 60 -295 0 0 0.2 0.2 {}
N 60 -190 200 -190 {lab=vdd}
N 60 90 200 90 {lab=vss}
N 200 -190 550 -190 {lab=vdd}
N 200 90 550 90 {lab=vss}
N 550 -190 900 -190 {lab=vdd}
N 550 90 900 90 {lab=vss}
N 900 -190 1250 -190 {lab=vdd}
N 900 90 1250 90 {lab=vss}
N 200 -190 200 -130 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C1
model=cap_cmim
w=75e-6
l=75e-6
spiceprefix=X
}
N 200 -70 200 -30 {lab=damp1}
C {devices/lab_wire.sym} 200 -50 0 0 {name=l1 lab=damp1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
w=67e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
}
N 200 30 200 90 {lab=vss}
T {8.4 pF, the largest single MIM
the deck allows} 330 -125 0 0 0.2 0.2 {}
T {3 ohm, damps the supply resonance
with the bond wires} 330 -15 0 0 0.2 0.2 {}
N 550 -190 550 -130 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 550 -100 0 0 {name=C2
model=cap_cmim
w=75e-6
l=75e-6
spiceprefix=X
}
N 550 -70 550 -30 {lab=damp2}
C {devices/lab_wire.sym} 550 -50 0 0 {name=l2 lab=damp2}
C {sg13g2_pr/rppd.sym} 550 0 0 0 {name=R2
w=67e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
}
N 550 30 550 90 {lab=vss}
T {as C1} 680 -110 0 0 0.2 0.2 {}
T {as R1} 680 -10 0 0 0.2 0.2 {}
N 900 -190 900 -130 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 -100 0 0 {name=C3
model=cap_cmim
w=75e-6
l=75e-6
spiceprefix=X
}
N 900 -70 900 -30 {lab=damp3}
C {devices/lab_wire.sym} 900 -50 0 0 {name=l3 lab=damp3}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R3
w=67e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
}
N 900 30 900 90 {lab=vss}
T {as C1} 1030 -110 0 0 0.2 0.2 {}
T {as R1} 1030 -10 0 0 0.2 0.2 {}
N 1250 -190 1250 -130 {lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1250 -100 0 0 {name=C4
model=cap_cmim
w=75e-6
l=75e-6
spiceprefix=X
}
N 1250 -70 1250 -30 {lab=damp4}
C {devices/lab_wire.sym} 1250 -50 0 0 {name=l4 lab=damp4}
C {sg13g2_pr/rppd.sym} 1250 0 0 0 {name=R4
w=67e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
}
N 1250 30 1250 90 {lab=vss}
T {as C1} 1380 -110 0 0 0.2 0.2 {}
T {as R1} 1380 -10 0 0 0.2 0.2 {}
