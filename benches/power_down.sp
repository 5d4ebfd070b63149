* power_down: leakage in power-down, wake from power-down, and restart after a short pd pulse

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

* POWER-DOWN INPUT
* high with vdd_bias through the ramp, released at 10 us, then a 200 ns pulse at 35 us
vpd pd_in 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0 35u 0 35.001u {vdd} 35.2u {vdd} 35.201u 0)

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

* KLU, because the extracted core's resistor bodies slow the default solver about sevenfold
.options method=gear klu

.control
save l.xbond_lna.lwire#branch l.xbond_mix.lwire#branch l.xbond_lo.lwire#branch l.xbond_bias.lwire#branch
* save probes
save v(xdut.xcore.xmix_sw_bias) v(xdut.xcore.xmix_sw_ip) v(xdut.xcore.xmix_sw_qp)
tran 10n 40.5u 0 20n

* SUPPLY CURRENTS
* Each supply's current is read in its bond wire, not at its source, so the board capacitor's own
* current after the ramp is left out. Before the capacitor had its ESR, the loop that it forms with
* its ESL and the ideal source rang, and added about 7 uA to each source's average at tt.
let idd_lna = l.xbond_lna.lwire#branch
let idd_mix = l.xbond_mix.lwire#branch
let idd_lo = l.xbond_lo.lwire#branch
let idd_bias = l.xbond_bias.lwire#branch
let idd_all = idd_lna + idd_mix + idd_lo + idd_bias

* START-UP AND DIODE BRANCH
* the start-up device is the one NMOS from gate_p to vss, whatever drives its gate
* probe start_ids ids bias xdut.xbias sg13_lv_nmos gate_p * vss
* probe branch_ids ids bias xdut.xbias sg13_lv_pmos gate_p gate_p vdd

* LEAKAGE IN POWER-DOWN
meas tran pd_all avg idd_all from=9u to=10u
meas tran pd_lna avg idd_lna from=9u to=10u
meas tran pd_mix avg idd_mix from=9u to=10u
meas tran pd_lo avg idd_lo from=9u to=10u
meas tran pd_bias avg idd_bias from=9u to=10u
let pd_current_ua = 1e6 * pd_all
let pd_lna_ua = 1e6 * pd_lna
let pd_mix_ua = 1e6 * pd_mix
let pd_lo_ua = 1e6 * pd_lo
let pd_bias_ua = 1e6 * pd_bias
print pd_lna_ua pd_mix_ua pd_lo_ua pd_bias_ua
print pd_current_ua

* BLOCK CURRENTS
* 5 us after pd falls at 10 us, 5 us after the pulse ends at 35.2 us, and the running receiver's
* settled currents just before the pulse, 25 us after the wake
meas tran wake_lna find idd_lna at=15u
meas tran wake_mix find idd_mix at=15u
meas tran wake_lo find idd_lo at=15u
meas tran wake_bias find idd_bias at=15u
meas tran wake_start find start_ids at=15u
meas tran wake_branch find branch_ids at=15u
meas tran restart_lna find idd_lna at=40.2u
meas tran restart_mix find idd_mix at=40.2u
meas tran restart_lo find idd_lo at=40.2u
meas tran restart_bias find idd_bias at=40.2u
meas tran restart_start find start_ids at=40.2u
meas tran restart_branch find branch_ids at=40.2u
meas tran settled_lna find idd_lna at=34.99u
meas tran settled_mix find idd_mix at=34.99u
meas tran settled_lo find idd_lo at=34.99u
meas tran settled_bias find idd_bias at=34.99u

let settled_lna_ma = 1000 * settled_lna
let settled_mix_ma = 1000 * settled_mix
let settled_lo_ma = 1000 * settled_lo
let settled_bias_ma = 1000 * settled_bias
let wake_lna_ma = 1000 * wake_lna
let wake_mix_ma = 1000 * wake_mix
let wake_lo_ma = 1000 * wake_lo
let wake_bias_ma = 1000 * wake_bias
let restart_lna_ma = 1000 * restart_lna
let restart_mix_ma = 1000 * restart_mix
let restart_lo_ma = 1000 * restart_lo
let restart_bias_ma = 1000 * restart_bias
print settled_lna_ma settled_mix_ma settled_lo_ma settled_bias_ma
print wake_lna_ma wake_mix_ma wake_lo_ma wake_bias_ma
print restart_lna_ma restart_mix_ma restart_lo_ma restart_bias_ma

* WORST ERROR AFTER EACH RELEASE
* As in the startup bench, a block below its floor (0.4, 0.3, 0.6 and 0.06 mA) counts as
* 100%, and so does a start-up that still carries current or a PMOS diode branch under 1 uA.
let settled = vector(4)
let settled[0] = settled_lna_ma
let settled[1] = settled_mix_ma
let settled[2] = settled_lo_ma
let settled[3] = settled_bias_ma
let floor = vector(4)
let floor[0] = 0.4
let floor[1] = 0.3
let floor[2] = 0.6
let floor[3] = 0.06

let wake = vector(6)
let wake[0] = wake_lna_ma
let wake[1] = wake_mix_ma
let wake[2] = wake_lo_ma
let wake[3] = wake_bias_ma
let wake[4] = 1e6 * abs(wake_start)
let wake[5] = 1e6 * abs(wake_branch)
let restart = vector(6)
let restart[0] = restart_lna_ma
let restart[1] = restart_mix_ma
let restart[2] = restart_lo_ma
let restart[3] = restart_bias_ma
let restart[4] = 1e6 * abs(restart_start)
let restart[5] = 1e6 * abs(restart_branch)

let wake_errors = vector(5) * 0 + 100
let restart_errors = vector(5) * 0 + 100
let block = 0
while block < 4
  if settled[block] >= floor[block]
    let wake_errors[block] = 100 * abs(wake[block] - settled[block]) / settled[block]
    let restart_errors[block] = 100 * abs(restart[block] - settled[block]) / settled[block]
  end
  let block = block + 1
end
if wake[5] >= 1
  let wake_errors[4] = 100 * wake[4] / wake[5]
end
if restart[5] >= 1
  let restart_errors[4] = 100 * restart[4] / restart[5]
end
echo block errors after wake (LNA, mixer, LO, bias, start-up): $&wake_errors
echo block errors after restart: $&restart_errors

* SWITCH GATES
* The gates sit behind the LO coupling capacitors and settle through their bias resistors, which
* the supply currents do not show while the transconductor stays saturated. The gate-bias node or
* a gate more than 10 mV from its settled level, or an I-to-Q gate difference over 2 mV, counts
* as 100%.
let gate_bias = v(xdut.xcore.xmix_sw_bias)
let gate_i = v(xdut.xcore.xmix_sw_ip)
let gate_q = v(xdut.xcore.xmix_sw_qp)
let gate_iq = gate_i - gate_q
meas tran settled_gate_bias find gate_bias at=34.99u
meas tran settled_gate_i find gate_i at=34.99u
meas tran settled_gate_q find gate_q at=34.99u
meas tran wake_gate_bias find gate_bias at=15u
meas tran wake_gate_i find gate_i at=15u
meas tran wake_gate_q find gate_q at=15u
meas tran wake_gate_iq find gate_iq at=15u
meas tran restart_gate_bias find gate_bias at=40.2u
meas tran restart_gate_i find gate_i at=40.2u
meas tran restart_gate_q find gate_q at=40.2u
meas tran restart_gate_iq find gate_iq at=40.2u
let wake_gate_error_mv = 1000 * max(abs(wake_gate_bias - settled_gate_bias), max(abs(wake_gate_i - settled_gate_i), abs(wake_gate_q - settled_gate_q)))
let restart_gate_error_mv = 1000 * max(abs(restart_gate_bias - settled_gate_bias), max(abs(restart_gate_i - settled_gate_i), abs(restart_gate_q - settled_gate_q)))
let wake_gate_iq_mv = 1000 * abs(wake_gate_iq)
let restart_gate_iq_mv = 1000 * abs(restart_gate_iq)
print wake_gate_error_mv wake_gate_iq_mv restart_gate_error_mv restart_gate_iq_mv
let wake_gate_pct = 0
let restart_gate_pct = 0
if wake_gate_error_mv > 10 or wake_gate_iq_mv > 2
  let wake_gate_pct = 100
end
if restart_gate_error_mv > 10 or restart_gate_iq_mv > 2
  let restart_gate_pct = 100
end

let wake_settle_pct = max(vecmax(wake_errors), wake_gate_pct)
let restart_settle_pct = max(vecmax(restart_errors), restart_gate_pct)
print wake_settle_pct restart_settle_pct
rusage time
.endc
.end
