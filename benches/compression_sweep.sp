Compression sweep of one tone at a time, seven levels a band in one transient, schematic core

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.include ../circuits/if_load.sp

.param vdd=1.2

* SUPPLIES, LO, CIRCUIT AND IF LOADS
.include tones_stimulus.sp

* LEVEL STAIRCASE
* Window 0 holds both tones at -50 dBm. Windows 1 to 7 hold the L1 tone alone and windows 8 to 14
* the L2 tone alone, at -40, -36, -33, -31, -29, -27 and -25 dBm. Every window is one period of
* f0 after a 10 ns guard, and each level change ramps over 2 ns at the start of its guard.
.param settle=30n window={1/f0} guard=10n ramp=2n
.param e50={2*sqrt(2*50*1e-3*pwr(10,-5))}
.param e40={2*sqrt(2*50*1e-3*pwr(10,-4))}
.param e36={2*sqrt(2*50*1e-3*pwr(10,-3.6))}
.param e33={2*sqrt(2*50*1e-3*pwr(10,-3.3))}
.param e31={2*sqrt(2*50*1e-3*pwr(10,-3.1))}
.param e29={2*sqrt(2*50*1e-3*pwr(10,-2.9))}
.param e27={2*sqrt(2*50*1e-3*pwr(10,-2.7))}
.param e25={2*sqrt(2*50*1e-3*pwr(10,-2.5))}
.param t0={settle+window} slot={guard+window}
.param t1={t0+slot} t2={t0+2*slot} t3={t0+3*slot} t4={t0+4*slot} t5={t0+5*slot} t6={t0+6*slot}
.param t7={t0+7*slot} t8={t0+8*slot} t9={t0+9*slot} t10={t0+10*slot} t11={t0+11*slot}
.param t12={t0+12*slot} t13={t0+13*slot} t14={t0+14*slot}

vamp_l1 amp_l1 0 pwl(0 {e50} {t0} {e50} {t0+ramp} {e40} {t1} {e40} {t1+ramp} {e36} {t2} {e36} {t2+ramp} {e33}
+ {t3} {e33} {t3+ramp} {e31} {t4} {e31} {t4+ramp} {e29} {t5} {e29} {t5+ramp} {e27} {t6} {e27} {t6+ramp} {e25}
+ {t7} {e25} {t7+ramp} 0)
vamp_l2 amp_l2 0 pwl(0 {e50} {t0} {e50} {t0+ramp} 0 {t7} 0 {t7+ramp} {e40} {t8} {e40} {t8+ramp} {e36}
+ {t9} {e36} {t9+ramp} {e33} {t10} {e33} {t10+ramp} {e31} {t11} {e31} {t11+ramp} {e29}
+ {t12} {e29} {t12+ramp} {e27} {t13} {e27} {t13+ramp} {e25})

* TONES
vcarrier_l1 carrier_l1 0 sin(0 1 {155*f0})
vcarrier_l2 carrier_l2 0 sin(0 1 {121*f0})
brf rf_emf 0 v = v(amp_l1)*v(carrier_l1) + v(amp_l2)*v(carrier_l2)

* Same solver settings as the compression bench, so the two staircases compare
.options method=gear reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
save v(if1_p) v(if1_n) v(if2_p) v(if2_n) v(amp_l1) v(amp_l2)
* t14, the end of the last window
tran 20p 1.6365u 0 20p
wrdata compression_sweep.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n) v(amp_l1) v(amp_l2)
rusage time
.endc
.end
