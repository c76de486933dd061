* Chotune bench harness: supply, bias current and band pins
* b0 and b1 set the pin code (0 or 1); vdd comes from the corner.

vsupply supply 0 {vdd}
rsupply supply vdd 0.5

* 100 uA bench reference with its 1 Mohm output resistance
iref supply ibias 100u
rref supply ibias 1meg

vband0 band0_drive 0 {b0*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {b1*vdd}
rband1 band1_drive band1 1k
