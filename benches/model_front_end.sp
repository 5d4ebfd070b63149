* model front end: gain to the transconductor gate, LNA noise, and the LNA output's transimpedance

* The model command wraps this body with the corner's models and cells, and puts a test current
* source (itest, from the die's vss into lna_out) inside the top level.

* SUPPLIES, LO, CIRCUIT AND IF LOADS
* The LO buffers are AC coupled, so in .op and .ac the switch gates sit at their mean.
.include tones_stimulus.sp
vrf rf_emf 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* gain from V_emf/2 to the transconductor gate and to the LNA output, at the L2 and L1 tones
ac lin 3 1237.83e6 1585.65e6
let fe_re = real(2*v(xdut.xcore.xmix_gate_p))
let fe_im = imag(2*v(xdut.xcore.xmix_gate_p))
let lna_re = real(2*v(xdut.lna_out, vss_die))
let lna_im = imag(2*v(xdut.lna_out, vss_die))
wrdata front_end.txt fe_re fe_im lna_re lna_im

* gate voltage per ampere into lna_out, with the antenna port quiet
alter @vrf[acmag]=0
alter @i.xdut.itest[acmag]=1
ac lin 3 1237.83e6 1585.65e6
let zt_re = real(v(xdut.xcore.xmix_gate_p))
let zt_im = imag(v(xdut.xcore.xmix_gate_p))
wrdata transimpedance.txt zt_re zt_im

* LNA noise referred to the EMF
alter @vrf[acmag]=1
alter @i.xdut.itest[acmag]=0
noise v(xdut.lna_out, vss_die) vrf lin 3 1237.83e6 1585.65e6
setplot previous
wrdata lna_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
