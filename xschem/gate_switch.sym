v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 100 -40 80 -40 {}
L 4 100 -20 80 -20 {}
L 4 100 0 80 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rf_in dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=lg_m dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=lg_b dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=en_low dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=en_low_b dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en_mid_b dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {rf_in} -75 -44 0 0 0.2 0.2 {}
T {en_low} -75 -24 0 0 0.2 0.2 {}
T {en_low_b} -75 -4 0 0 0.2 0.2 {}
T {en_mid_b} -75 16 0 0 0.2 0.2 {}
T {lg_m} 75 -44 0 1 0.2 0.2 {}
T {lg_b} 75 -24 0 1 0.2 0.2 {}
T {vss} 75 -4 0 1 0.2 0.2 {}
T {@symname} 0 -85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.25 0.25 {hcenter=true}
