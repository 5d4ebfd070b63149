* tones: both test tones in one transient, gain and image rejection at both IF ports

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.include ../circuits/if_load.sp

.param vdd=1.2
* -50 dBm available per tone: 2 mV peak EMF behind 50 ohm
.param emf=2m

* SUPPLIES, LO, PACKAGE, CIRCUIT AND IF LOADS
.include tones_stimulus.sp

* TONES
* one step above each band centre: 155 and 121 f0 in plan 1
vl1 rf_emf1 0 sin(0 {emf} {upper_steps*plan_step})
vl2 rf_emf rf_emf1 sin(0 {emf} {lower_steps*plan_step})

* The plan is read back from an operating point, because ngspice's control language cannot see a
* .param and plan 3's window is two f0 periods long.
vplan plan_probe 0 {plan}
rplan plan_probe 0 1meg

* KLU, because the extracted resistor bodies are nets held by capacitors alone, on which the
* default solver's pivoting slows the transient about sevenfold
.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
set wr_vecnames
* The core is extracted, so its inner nets carry flat names (xmix_gate_p).
save v(plan_probe) v(if1_p) v(if1_n) v(if2_p) v(if2_n) i(vlna) i(vmix) i(vlo) i(vbias) v(xdut.xcore.xmix_gate_p) v(xdut.xcore.xmix_drain_a) v(xdut.xcore.xmix_drain_b) v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(xdut.xcore.q_p) v(xdut.xcore.q_n)
op
let plan_number = v(plan_probe)
* 100 ns of settling, then one period of the plan's step
if plan_number > 2.5
  tran 10p 295.51n 0 10p
else
  tran 10p 197.76n 0 10p
end
wrdata tones.txt v(if1_p) v(if1_n) v(if2_p) v(if2_n) i(vlna) i(vmix) i(vlo) i(vbias) v(xdut.xcore.xmix_gate_p) v(xdut.xcore.xmix_drain_a) v(xdut.xcore.xmix_drain_b) v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(xdut.xcore.q_p) v(xdut.xcore.q_n)
rusage time
.endc
.end
