* port_load: gain at each IF port with a resistor of rising conductance across both ports, for the port's output impedance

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

* SUPPLIES, LO, PACKAGE, CIRCUIT AND IF LOADS
.include tones_stimulus.sp

* TONES
vl1 rf_emf1 0 sin(0 {emf} {upper_steps*plan_step})
vl2 rf_emf rf_emf1 sin(0 {emf} {lower_steps*plan_step})

* NEXT STAGE
* A bench resistor across each port, beside if_load, stands for a next stage of lower input
* resistance. 1 Tohm is the port as the other benches load it.
.param rport=1e12
rport1 if1_p if1_n {rport}
rport2 if2_p if2_n {rport}

.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save v(if1_p) v(if1_n) v(if2_p) v(if2_n)

tran 10p 197.76n 0 10p
wrdata port_1e12.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)

alterparam rport=20e3
reset
tran 10p 197.76n 0 10p
wrdata port_20e3.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)

alterparam rport=5e3
reset
tran 10p 197.76n 0 10p
wrdata port_5e3.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)

alterparam rport=2e3
reset
tran 10p 197.76n 0 10p
wrdata port_2e3.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)
.endc
.end
