* compression_two_tone: both tones together at rising levels, for the two-tone compression sweep

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.include ../circuits/if_load.sp

.param vdd=1.2
* peak EMF of one tone: V_emf/2 is sqrt(2 R P) at the available power level, in dBm
.param level=-50
.param emf={2*sqrt(2*50*1e-3*pwr(10,level/10))}

* TONES
vl1 rf_emf1 0 sin(0 {emf} {155*f0})
vl2 rf_emf rf_emf1 sin(0 {emf} {121*f0})

* SUPPLIES, LO, CIRCUIT AND IF LOADS
.include tones_stimulus.sp

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(if1_p) v(if1_n) v(if2_p) v(if2_n)

* -50 dBm per tone
tran 5p 197.76n 0 5p
wrdata tones_-50dbm.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)

* -40 dBm per tone
alterparam level=-40
reset
tran 5p 197.76n 0 5p
wrdata tones_-40dbm.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)

* -35 dBm per tone
alterparam level=-35
reset
tran 5p 197.76n 0 5p
wrdata tones_-35dbm.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)

* -32 dBm per tone
alterparam level=-32
reset
tran 5p 197.76n 0 5p
wrdata tones_-32dbm.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)

* -29 dBm per tone
alterparam level=-29
reset
tran 5p 197.76n 0 5p
wrdata tones_-29dbm.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)

* -26 dBm per tone
alterparam level=-26
reset
tran 5p 197.76n 0 5p
wrdata tones_-26dbm.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n)
.endc
.end
