* pd_toggle: power-down asserted and released while the LO runs at its pins, schematic core

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.include ../circuits/if_load.sp

.param vdd=1.2
.param emf=2m

* FREQUENCY PLAN AND LO
.include lo_stimulus.sp

* SUPPLIES
vlna vdd_lna 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
vbias vdd_bias 0 {vdd}

* POWER-DOWN PULSE
* pd_in rises at 0.5 us and falls at 1.5 us, with 1 ns edges into the sg13g2_buf_2 driver
vpd pd_in 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.5u {vdd} 1.501u 0)

* RF SOURCE AND TONES
rsrc rf_emf rf_in 50
vl1 rf_emf1 0 sin(0 {emf} {upper_steps*plan_step})
vl2 rf_emf rf_emf1 sin(0 {emf} {lower_steps*plan_step})

* PACKAGE, CIRCUIT AND IF LOADS
.include package.sp

.options method=gear reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
save i(vlna) i(vmix) i(vlo) i(vbias) v(if1_p) v(if1_n) v(if2_p) v(if2_n)
* 50 ps is 14 points a LO period, enough to see the blocks bias up, not to measure the tones
tran 50p 7.5u 0 50p

* MEAN SUPPLY CURRENT IN EACH STATE
meas tran idd_lna_before avg i(vlna) from=0.4u to=0.5u
meas tran idd_mix_before avg i(vmix) from=0.4u to=0.5u
meas tran idd_lo_before avg i(vlo) from=0.4u to=0.5u
meas tran idd_bias_before avg i(vbias) from=0.4u to=0.5u
meas tran idd_lna_down avg i(vlna) from=1.4u to=1.5u
meas tran idd_mix_down avg i(vmix) from=1.4u to=1.5u
meas tran idd_lo_down avg i(vlo) from=1.4u to=1.5u
meas tran idd_bias_down avg i(vbias) from=1.4u to=1.5u
meas tran idd_lna_after avg i(vlna) from=7.4u to=7.5u
meas tran idd_mix_after avg i(vmix) from=7.4u to=7.5u
meas tran idd_lo_after avg i(vlo) from=7.4u to=7.5u
meas tran idd_bias_after avg i(vbias) from=7.4u to=7.5u

* IF SWING IN EACH STATE
* meas takes a vector, not a difference of nodes
let if1_diff = v(if1_p) - v(if1_n)
meas tran if1_pp_before pp if1_diff from=0.4u to=0.5u
meas tran if1_pp_down pp if1_diff from=1.4u to=1.5u
meas tran if1_pp_after pp if1_diff from=7.4u to=7.5u
wrdata pd_toggle.txt i(vlna) i(vmix) i(vlo) i(vbias)
rusage time
.endc
.end
