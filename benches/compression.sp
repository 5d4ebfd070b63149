* compression: one tone at a time at rising levels in one transient, for the input 1 dB compression point

* The compression command wraps this body with the corner's models and cells, and puts the lines
* that save and sum the switch currents at SWITCH PROBES and QUAD CURRENTS, because the extracted
* core names its devices by number.

* SUPPLIES, LO, CIRCUIT AND IF LOADS
.include tones_stimulus.sp

* LEVEL STAIRCASE
* Window 0 holds both tones at -50 dBm as the small-signal reference. Windows 1 and 2 hold the L1
* tone alone and windows 3 and 4 the L2 tone alone, at -30 and -26 dBm. Every window is one period
* of f0, and each level change ramps over 2 ns inside a 10 ns guard before its window. The gain
* settles within 0.005 dB in 30 ns.
.param settle=30n window={1/f0} guard=10n ramp=2n
.param e50={2*sqrt(2*50*1e-3*pwr(10,-5))}
.param e30={2*sqrt(2*50*1e-3*pwr(10,-3.0))}
.param e26={2*sqrt(2*50*1e-3*pwr(10,-2.6))}
.param t1={settle+window} t2={t1+guard+window} t3={t2+guard+window} t4={t3+guard+window}

vamp_l1 amp_l1 0 pwl(0 {e50} {t1} {e50} {t1+ramp} {e30} {t2} {e30} {t2+ramp} {e26} {t3} {e26} {t3+ramp} 0)
vamp_l2 amp_l2 0 pwl(0 {e50} {t1} {e50} {t1+ramp} 0 {t3} 0 {t3+ramp} {e30} {t4} {e30} {t4+ramp} {e26})

* TONES
* 155 f0 for L1 and 121 f0 for L2, as in the tones bench, scaled by the staircase
vcarrier_l1 carrier_l1 0 sin(0 1 {155*f0})
vcarrier_l2 carrier_l2 0 sin(0 1 {121*f0})
brf rf_emf 0 v = v(amp_l1)*v(carrier_l1) + v(amp_l2)*v(carrier_l2)

* KLU, because the extracted resistor bodies are nets held by capacitors alone, on which the
* default solver's pivoting slows the transient about sevenfold. The looser reltol keeps the
* staircase within its run time; it moved the tones bench's gains by 0.002 dB.
.options method=gear reltol=1e-3 klu

.control
set wr_singlescale
set wr_vecnames
save v(if1_p) v(if1_n) v(if2_p) v(if2_n) v(amp_l1) v(amp_l2)
* SWITCH PROBES
* t4 + guard + window, with the step that the gain ratios need
tran 20p 559n 0 20p
* QUAD CURRENTS
wrdata compression.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n) v(amp_l1) v(amp_l2) quad_a quad_b
rusage time
.endc
.end
