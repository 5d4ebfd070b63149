LO at the switch gates: the four buffer outputs in the tones transient, schematic core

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

* TONES
vl1 rf_emf1 0 sin(0 {emf} {155*f0})
vl2 rf_emf rf_emf1 sin(0 {emf} {121*f0})

* SUPPLIES, LO, CIRCUIT AND IF LOADS
.include tones_stimulus.sp

.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
save v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
* 100 ns of settling as in the tones bench, then 10 ns kept at a 2 ps step
tran 2p 110n 100n 2p
wrdata lo_gates.txt v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
rusage time
.endc
.end
