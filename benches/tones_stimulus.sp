.include lo_stimulus.sp

* SUPPLIES
vlna vdd_lna 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
vbias vdd_bias 0 {vdd}
vpd pd_in 0 0

* RF SOURCE IMPEDANCE
* The deck drives rf_emf with the tones.
rsrc rf_emf rf_in 50

* PACKAGE, CIRCUIT AND IF LOADS
.include package.sp
