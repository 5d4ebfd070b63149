LNA input match alone, lumped inductors and pad, ideal supplies and bias current

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../circuits/inductor.sp

.param vdd=1.2

* SUPPLIES AND BIAS
* ib is the bias block's output at tt, 57.1 uA in a schematic run of the receiver
vdd vdd 0 {vdd}
vpd pd 0 0
iib vdd ib dc 57.1u

* PORT
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50

* INPUT LOOP
* Lg with the RF bond wire that the match is fitted with, then the pad and the ESD pair
xlg rf_in rf_pin lumped_inductor l=9.5n q=30
lbond rf_pin bond 1n
rbond bond rf_pad 0.1
xpad rf_pad 0 cparasitic c=80f
xesd_p vdd rf_pad 0 diodevdd_2kv
xesd_n vdd rf_pad 0 diodevss_2kv

* LNA
xdut vdd 0 rf_pad src tank out ib pd lna
xls src 0 lumped_inductor l=2.0n q=10
xlload vdd tank lumped_inductor l=6.8n q=10

.control
op
let idd_lna = -i(vdd)*1e3
echo "idd_lna_ma = $&idd_lna"

* S11 = 2 V(rf_in)/V_emf - 1 over both bands
ac lin 141 1227.6e6 1575.42e6
let s11_db = db(2*v(rf_in) - 1)
let s11_max = vecmax(s11_db)
echo "s11_max_db = $&s11_max"
.endc

.end
