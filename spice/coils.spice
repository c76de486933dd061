* Chotune lumped coil model
* L in series with Rs, Rp across both, with Rs = 1.047e9*L and Rp = 4.83e11*L:
* Q = 10 at 2.44 and 5.25 GHz, 10.7 at 3.5 GHz. The resistors stand for the
* coil's loss and make thermal noise at the circuit temperature.

.subckt coil a b l=1n
lcoil a mid {l}
rs mid b {1.047e9*l}
rp a b {4.83e11*l}
.ends coil
