* model tones: both test tones through the whole receiver, the figure that the model is held to

* SUPPLIES, LO, CIRCUIT AND IF LOADS
.include tones_stimulus.sp

* TONES
* -50 dBm available each, at 155 f0 and 121 f0, as in the tones bench
vl1 rf_emf1 0 sin(0 2m {155*f0})
vl2 rf_emf rf_emf1 sin(0 2m {121*f0})

.options method=gear reltol=2e-4 klu

.control
set wr_singlescale
set wr_vecnames
save v(if1_p) v(if1_n) v(if2_p) v(if2_n) i(vlna) i(vmix) i(vlo) i(vbias)
* 40 ns of settling, then one period of f0, with the mixer runs' tolerances (reltol 1e-3 stopped at
* vss_die at slow_cold with every block extracted). Against the tones bench's 100 ns, reltol 1e-4
* and 10 ps, rejection moved by up to 0.25 dB with reltol 1e-3.
tran 20p 137.76n 0 20p
wrdata tones.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n) i(vlna) i(vmix) i(vlo) i(vbias)
rusage time
.endc
.end
