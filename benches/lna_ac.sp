LNA input match and front-end gain, whole circuit with the LO held static

* Devices inside drawn blocks are found by their nets: each '* probe' line is expanded by
* python3 -m duoband.probes, which runs this deck under signoff.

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
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50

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

.options klu

.control
op
let idd_lna = -i(vlna)*1e3
echo "idd_lna_ma = $&idd_lna"

* cascode headroom: its V_DS is its V_GS less the load's DC drop, whatever the supply
* probe cascode_margin margin lna xdut.xlna sg13_lv_nmos out casc mid
echo "lna_cascode_margin_v = $&cascode_margin"

* S11 = 2 V(rf_in)/V_emf - 1 over both bands
ac lin 141 1227.6e6 1575.42e6
let s11_db = db(2*v(rf_in) - 1)
let s11_max = vecmax(s11_db)
echo "s11_max_db = $&s11_max"

* the same over the widened band, from L5 and E5a to L1
ac lin 161 1176.45e6 1575.42e6
let s11_wide_db = db(2*v(rf_in) - 1)
let s11_wide_max = vecmax(s11_wide_db)
echo "s11_wide_max_db = $&s11_wide_max"

* gain from V_emf/2 to lna_out, on the die's vss, at each test tone
ac lin 1 1237.83e6 1237.83e6
let gain_l2 = db(2*v(xdut.lna_out, vss_die))
echo "lna_gain_l2_db = $&gain_l2"
set gain_l2 = "$&gain_l2"
ac lin 1 1585.65e6 1585.65e6
let gain_l1 = db(2*v(xdut.lna_out, vss_die))
echo "lna_gain_l1_db = $&gain_l1"
let gain_diff = gain_l1 - $gain_l2
echo "lna_gain_diff_db = $&gain_diff"
.endc

.end
