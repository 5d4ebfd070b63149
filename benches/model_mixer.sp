* model mixer: the core and LO buffers with both tones at once, fed from the LNA's output impedance

* The model command wraps this body with the corner's models and cells, and puts the two tone
* currents (itone_l1 and itone_l2, from the die's vss into lna_out) inside the top level. The antenna port is
* held quiet behind its 50 ohm, so the core sees the LNA's own output impedance.

* SUPPLIES, LO, CIRCUIT AND IF LOADS
.include tones_stimulus.sp
vrf rf_emf 0 0

* LO QUADRATURE

.options method=gear reltol=2e-4 klu

.control
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(xdut.xcore.q_p) v(xdut.xcore.q_n) v(xdut.xcore.xmix_gate_p) v(xdut.xcore.xmix_sw_ip) v(xdut.xcore.xmix_sw_in) v(xdut.xcore.xmix_sw_qp) v(xdut.xcore.xmix_sw_qn)
* 30 ns of settling, then one period of f0. A 20 ps limit keeps the model bench within its budget.
* With every block extracted, reltol 1e-3 stopped on 'timestep too small' at vss_die at slow_cold with
* the 92 degree LO, and 2e-4 runs it in about the same time.
tran 20p 127.76n 0 20p
wrdata mixer.txt v(xdut.xcore.i_p) v(xdut.xcore.i_n) v(xdut.xcore.q_p) v(xdut.xcore.q_n) v(xdut.xcore.xmix_gate_p) v(xdut.xcore.xmix_sw_ip) v(xdut.xcore.xmix_sw_in) v(xdut.xcore.xmix_sw_qp) v(xdut.xcore.xmix_sw_qn)
rusage time
.endc
.end
