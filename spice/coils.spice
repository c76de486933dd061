* Chotune lumped coil model

* L with Rs in series and Rp across both gives Q = 10 at 2.44 and 5.25 GHz
* and 10.7 at 3.5 GHz. The resistors carry the coil's loss and its thermal noise.

.subckt coil a b l=1n
lcoil a mid {l}
rs mid b {1.047e9*l}
rp a b {4.83e11*l}
.ends coil
