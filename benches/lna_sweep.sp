LNA input match and noise figure from 1.0 to 1.8 GHz, whole circuit with the LO held static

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
* Noiseless source resistor, with its 290 K noise added in the NF expression below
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
set wr_singlescale
set wr_vecnames

* S11 = 2 V(rf_in)/V_emf - 1, 5 MHz steps
ac lin 161 1e9 1.8e9
let s11_db = db(2*v(rf_in) - 1)
wrdata s11.txt s11_db

* NF from the input-referred noise, 10 MHz steps
* A swept noise run leaves the integrated noise (noise2) as the current plot, so the spectra are
* read from noise1.
noise v(xdut.lna_out, vss_die) vrf lin 81 1e9 1.8e9
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata nf.txt nf_db
.endc

.end
