* startup: bias start-up and block currents after a 1 us ramp of every supply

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
vlna vdd_lna 0 pwl(0 0 1u {vdd})
vmix vdd_mix 0 pwl(0 0 1u {vdd})
vlo vdd_lo 0 pwl(0 0 1u {vdd})
vbias vdd_bias 0 pwl(0 0 1u {vdd})
vpd pd_in 0 0

* RF AND LO SOURCES AT REST
vrf rf_emf 0 0
rsrc rf_emf rf_in 50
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

.options method=gear klu

.control
save i(vlna) i(vmix) i(vlo) i(vbias)
* save probes
save v(xdut.xcore.xmix_sw_bias) v(xdut.xcore.xmix_sw_ip) v(xdut.xcore.xmix_sw_qp)
tran 10n 30u 0 20n

* BLOCK CURRENTS AT 6 US
meas tran idd_lna_6us find i(vlna) at=6u
meas tran idd_mix_6us find i(vmix) at=6u
meas tran idd_lo_6us find i(vlo) at=6u
meas tran idd_bias_6us find i(vbias) at=6u

* BLOCK CURRENTS AT 30 US
* meas finds nothing at the very end of the run, so the last point (30 us) is read directly.
let last = length(time) - 1
let idd_lna_30us = i(vlna)[last]
let idd_mix_30us = i(vmix)[last]
let idd_lo_30us = i(vlo)[last]
let idd_bias_30us = i(vbias)[last]

* START-UP, DIODE BRANCH AND BLEED SINK
* the start-up device is the one NMOS from gate_p to vss, whatever drives its gate
* probe start_ids ids bias xdut.xbias sg13_lv_nmos gate_p * vss
* probe branch_ids ids bias xdut.xbias sg13_lv_pmos gate_p gate_p vdd
* probe bleed_cascode_margin margin bias xdut.xbias sg13_lv_nmos ib_bleed cascode_n bleed_mid
* probe bleed_mirror_margin margin bias xdut.xbias sg13_lv_nmos bleed_mid mirror_n vss
let start_30us = start_ids[last]
let branch_30us = branch_ids[last]
let bleed_cascode_margin_v = bleed_cascode_margin[last]
let bleed_mirror_margin_v = bleed_mirror_margin[last]

* SUPPLY CURRENTS IN MA
* The sources report current into their positive node, so a load reads negative.
let idd_lna_6us_ma = -1000 * idd_lna_6us
let idd_mix_6us_ma = -1000 * idd_mix_6us
let idd_lo_6us_ma = -1000 * idd_lo_6us
let idd_bias_6us_ma = -1000 * idd_bias_6us
let idd_lna_30us_ma = -1000 * idd_lna_30us
let idd_mix_30us_ma = -1000 * idd_mix_30us
let idd_lo_30us_ma = -1000 * idd_lo_30us
let idd_bias_30us_ma = -1000 * idd_bias_30us
let start_30us_ua = 1e6 * abs(start_30us)
let branch_30us_ua = 1e6 * abs(branch_30us)

* ERROR OF EACH BLOCK
* A block below its floor (0.4, 0.3, 0.6 and 0.06 mA, a tenth of the first plan's typical currents
* and at most a quarter of today's) never started and counts as 100%.
let error_lna_pct = 100
let error_mix_pct = 100
let error_lo_pct = 100
let error_bias_pct = 100
if idd_lna_30us_ma >= 0.4
  let error_lna_pct = 100 * abs(idd_lna_6us_ma - idd_lna_30us_ma) / idd_lna_30us_ma
end
if idd_mix_30us_ma >= 0.3
  let error_mix_pct = 100 * abs(idd_mix_6us_ma - idd_mix_30us_ma) / idd_mix_30us_ma
end
if idd_lo_30us_ma >= 0.6
  let error_lo_pct = 100 * abs(idd_lo_6us_ma - idd_lo_30us_ma) / idd_lo_30us_ma
end
if idd_bias_30us_ma >= 0.06
  let error_bias_pct = 100 * abs(idd_bias_6us_ma - idd_bias_30us_ma) / idd_bias_30us_ma
end

* START-UP SHARE
* The start-up device pulls its current out of the PMOS diode branch. A branch that carries
* under 1 uA has not started, and counts as 100% too.
let start_share_pct = 100
if branch_30us_ua >= 1
  let start_share_pct = 100 * start_30us_ua / branch_30us_ua
end

* SWITCH GATES
* The gates sit behind the LO coupling capacitors and settle through their bias resistors, which
* the supply currents do not show while the transconductor stays saturated. The gate-bias node or
* a gate more than 10 mV from its level at 30 us, or an I-to-Q gate difference over 2 mV, at 6 us
* counts as 100%.
let gate_bias = v(xdut.xcore.xmix_sw_bias)
let gate_i = v(xdut.xcore.xmix_sw_ip)
let gate_q = v(xdut.xcore.xmix_sw_qp)
let gate_iq = gate_i - gate_q
meas tran gate_bias_6us find gate_bias at=6u
meas tran gate_i_6us find gate_i at=6u
meas tran gate_q_6us find gate_q at=6u
meas tran gate_iq_6us find gate_iq at=6u
let gate_error_mv = 1000 * max(abs(gate_bias_6us - gate_bias[last]), max(abs(gate_i_6us - gate_i[last]), abs(gate_q_6us - gate_q[last])))
let gate_iq_mv = 1000 * abs(gate_iq_6us)
let gate_bias_v = gate_bias[last]
print gate_bias_v gate_error_mv gate_iq_mv
let error_gate_pct = 0
if gate_error_mv > 10 or gate_iq_mv > 2
  let error_gate_pct = 100
end

* WORST OF ALL
let errors = vector(6)
let errors[0] = error_lna_pct
let errors[1] = error_mix_pct
let errors[2] = error_lo_pct
let errors[3] = error_bias_pct
let errors[4] = start_share_pct
let errors[5] = error_gate_pct
let settle_error_pct = vecmax(errors)

print idd_lna_6us_ma idd_lna_30us_ma idd_mix_6us_ma idd_mix_30us_ma idd_lo_6us_ma idd_lo_30us_ma idd_bias_6us_ma idd_bias_30us_ma
print error_lna_pct error_mix_pct error_lo_pct error_bias_pct
print start_30us_ua branch_30us_ua start_share_pct
print settle_error_pct

* BLEED SINK SATURATION
let bleed_sat_margin_v = bleed_cascode_margin_v
if bleed_mirror_margin_v < bleed_cascode_margin_v
  let bleed_sat_margin_v = bleed_mirror_margin_v
end
print bleed_cascode_margin_v bleed_mirror_margin_v bleed_sat_margin_v
rusage time
.endc
.end
