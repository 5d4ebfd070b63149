LNA noise figure in both bands, whole circuit with the LO held static

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.include ../circuits/if_load.sp

.param vdd=1.2

* SUPPLIES
vlna vdd_lna 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
vbias vdd_bias 0 {vdd}
vpd pd_in 0 0

* RF SOURCE
* The source resistor is noiseless and its 290 K noise is added below. An instance temp=16.85 is
* read by ngspice-45 as 16.85 C above TNOM in .noise, which would put the source near 317 K.
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50 noisy=0

* LO SOURCES AT 0 V
vlo_ip lo_ip_emf 0 0
vlo_in lo_in_emf 0 0
vlo_qp lo_qp_emf 0 0
vlo_qn lo_qn_emf 0 0
rlo_ip lo_ip_emf lo_ip 50
rlo_in lo_in_emf lo_in 50
rlo_qp lo_qp_emf lo_qp 50
rlo_qn lo_qn_emf lo_qn 50

* PACKAGE, CIRCUIT AND IF LOADS
.include package.sp

.control
* inoise is the circuit's own output noise referred to the EMF, so F = 1 + inoise^2 / (4 k T0 50)
noise v(xdut.lna_out, vss_die) vrf lin 1 1575.42e6 1575.42e6
let nf_l1 = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_l1_db = $&nf_l1"

noise v(xdut.lna_out, vss_die) vrf lin 1 1227.6e6 1227.6e6
let nf_l2 = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
echo "nf_l2_db = $&nf_l2"
.endc

.end
