* pd_lo: supply current in power-down with the LO running at its pins

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.include ../circuits/if_load.sp

.param vdd=1.2

* LO AS IN THE TONES BENCH, PLAN 1
.include lo_stimulus.sp

* SUPPLIES AND POWER-DOWN INPUT
vlna vdd_lna 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
vbias vdd_bias 0 {vdd}
vpd pd_in 0 {vdd}

* RF SOURCE AT REST
vrf rf_emf 0 0
rsrc rf_emf rf_in 50

* PACKAGE, CIRCUIT AND IF LOADS
.include package.sp

* KLU, as in the tones bench, for the extracted core
.options method=gear reltol=1e-4 klu

.control
save i(vlna) i(vmix) i(vlo) i(vbias)

* The operating point is the power-down state, with the LO pins at the sources' first levels. The
* coupling capacitors settle within the first 14 LO periods, and the last 14 are averaged.
let tlo = 1 / (137 * 10.23e6)
let tstop = 28 * tlo
let tstart = 14 * tlo
tran 10p $&tstop 0 10p

* SUPPLY CURRENT
* The LO sources' own currents flow into the pin terminations and are left out.
let idd_all = -(i(vlna) + i(vmix) + i(vlo) + i(vbias))
meas tran idd_avg avg idd_all from=$&tstart to=$&tstop
meas tran idd_lna avg i(vlna) from=$&tstart to=$&tstop
meas tran idd_mix avg i(vmix) from=$&tstart to=$&tstop
meas tran idd_lo avg i(vlo) from=$&tstart to=$&tstop
meas tran idd_bias avg i(vbias) from=$&tstart to=$&tstop
let idd_lna_ua = -1e6 * idd_lna
let idd_mix_ua = -1e6 * idd_mix
let idd_lo_ua = -1e6 * idd_lo
let idd_bias_ua = -1e6 * idd_bias
let idd_ua = 1e6 * idd_avg
print idd_lna_ua idd_mix_ua idd_lo_ua idd_bias_ua
print idd_ua
rusage time
.endc
.end
