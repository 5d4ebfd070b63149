lo_buffer_gates: LO fundamental, HD3, I/Q amplitude ratio and DC level at the switch gates, and the LO path's supply current

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.include ../circuits/if_load.sp

.param vdd=1.2

* SUPPLIES, LO, PACKAGE, CIRCUIT AND IF LOADS
.include tones_stimulus.sp

* no RF tone
vrf rf_emf 0 0

.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
* The gates sit behind the coupling capacitors inside the extracted core, so they take its flat names.
save v(xdut.xcore.xmix_sw_ip) v(xdut.xcore.xmix_sw_in) v(xdut.xcore.xmix_sw_qp) v(xdut.xcore.xmix_sw_qn) i(vlo) i(vbias)
* 30 ns of settling, then exactly 20 LO periods on a uniform 5 ps grid; the last point closes the
* window and is dropped
let flo = 137 * 10.23e6
tran 5p 44.27027n 30n 5p
linearize
let t = time - time[0]
let count = length(t) - 1
let w = 2 * pi * flo

* DFT AT f_LO AND 3 f_LO
let gate_ip = v(xdut.xcore.xmix_sw_ip)[0, count - 1]
let gate_in = v(xdut.xcore.xmix_sw_in)[0, count - 1]
let gate_qp = v(xdut.xcore.xmix_sw_qp)[0, count - 1]
let gate_qn = v(xdut.xcore.xmix_sw_qn)[0, count - 1]
let idiff = gate_ip - gate_in
let qdiff = gate_qp - gate_qn
let tk = t[0, count - 1]
let c1 = cos(w * tk)
let s1 = sin(w * tk)
let c3 = cos(3 * w * tk)
let s3 = sin(3 * w * tk)
let i1 = 2 * sqrt(mean(idiff * c1)^2 + mean(idiff * s1)^2)
let q1 = 2 * sqrt(mean(qdiff * c1)^2 + mean(qdiff * s1)^2)
let i3 = 2 * sqrt(mean(idiff * c3)^2 + mean(idiff * s3)^2)
let q3 = 2 * sqrt(mean(qdiff * c3)^2 + mean(qdiff * s3)^2)

* FIGURES
let lo_fund_i_v = i1
let lo_fund_q_v = q1
let lo_hd3_i_db = 20 * log10(i3 / i1)
let lo_hd3_q_db = 20 * log10(q3 / q1)
let lo_iq_ratio = q1 / i1
let lo_gate_mean_v = mean(gate_ip + gate_in + gate_qp + gate_qn) / 4
let idd_lo_ma = -1000 * mean(i(vlo)[0, count - 1])
* The LO tail reference runs from vdd_bias, so the LO path's current is read there too.
let idd_bias_ma = -1000 * mean(i(vbias)[0, count - 1])
print lo_fund_i_v lo_fund_q_v lo_iq_ratio lo_hd3_i_db lo_hd3_q_db lo_gate_mean_v idd_lo_ma idd_bias_ma
rusage time
.endc
.end
