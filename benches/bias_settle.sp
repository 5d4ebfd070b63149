* bias_settle: the bias block alone after a 1 us supply ramp, its outputs into ideal loads

* The start-up device is found by its nets: each '* probe' line is expanded by
* python3 -m duoband.probes, which runs this deck under signoff.

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/bias.sp

.param vdd=1.2

* SUPPLY AND POWER-DOWN
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 0

xdut vdd 0 pd ib_lna ib_mix ib_bleed ib_lo bias

* OUTPUT LOADS
* Each output line is held at the level that its block gives it in the receiver at tt (schematic).
vload_lna ib_lna 0 0.447
vload_mix ib_mix 0 0.629
vload_bleed ib_bleed 0 0.578
* both LO buffers' tails, 2 x 50 units of 16 um by 2 um, drains near their 0.3 V
vload_lo lo_tails 0 0.3
xmtails lo_tails ib_lo 0 0 sg13_lv_nmos w=1600u l=2u ng=100 as=272p ad=272p ps=1634u pd=1634u

.options method=gear klu

.control
save i(vload_lna) i(vload_mix) i(vload_bleed) i(vload_lo)
* save probes
tran 10n 30u 0 20n

* OUTPUT CURRENTS IN UA
* The PMOS outputs drive current into their loads, and the bleed sink and the LO tails draw it out.
let out_lna = 1e6 * i(vload_lna)
let out_mix = 1e6 * i(vload_mix)
let out_bleed = -1e6 * i(vload_bleed)
let out_lo = -1e6 * i(vload_lo)
meas tran lna_6us_ua find out_lna at=6u
meas tran mix_6us_ua find out_mix at=6u
meas tran bleed_6us_ua find out_bleed at=6u
meas tran lo_6us_ua find out_lo at=6u
* meas finds nothing at the very end of the run, so the last point (30 us) is read directly.
let last = length(time) - 1
let lna_30us_ua = out_lna[last]
let mix_30us_ua = out_mix[last]
let bleed_30us_ua = out_bleed[last]
let lo_30us_ua = out_lo[last]

* ERROR OF EACH OUTPUT
* An output under its floor (5 uA for the three single lines and 0.3 mA for the LO tails, a tenth
* of their typical currents) never started and counts as 100%.
let error_lna_pct = 100
let error_mix_pct = 100
let error_bleed_pct = 100
let error_lo_pct = 100
if lna_30us_ua >= 5
  let error_lna_pct = 100 * abs(lna_6us_ua - lna_30us_ua) / lna_30us_ua
end
if mix_30us_ua >= 5
  let error_mix_pct = 100 * abs(mix_6us_ua - mix_30us_ua) / mix_30us_ua
end
if bleed_30us_ua >= 5
  let error_bleed_pct = 100 * abs(bleed_6us_ua - bleed_30us_ua) / bleed_30us_ua
end
if lo_30us_ua >= 300
  let error_lo_pct = 100 * abs(lo_6us_ua - lo_30us_ua) / lo_30us_ua
end

* START-UP SHARE
* the start-up device is the one NMOS from gate_p to vss, whatever drives its gate
* probe start_ids ids bias xdut sg13_lv_nmos gate_p * vss
* probe branch_ids ids bias xdut sg13_lv_pmos gate_p gate_p vdd
let start_30us_ua = 1e6 * abs(start_ids[last])
let branch_30us_ua = 1e6 * abs(branch_ids[last])
let start_share_pct = 100
if branch_30us_ua >= 1
  let start_share_pct = 100 * start_30us_ua / branch_30us_ua
end

* WORST OF ALL
let errors = vector(5)
let errors[0] = error_lna_pct
let errors[1] = error_mix_pct
let errors[2] = error_bleed_pct
let errors[3] = error_lo_pct
let errors[4] = start_share_pct
let settle_error_pct = vecmax(errors)

print lna_6us_ua lna_30us_ua mix_6us_ua mix_30us_ua bleed_6us_ua bleed_30us_ua lo_6us_ua lo_30us_ua
print error_lna_pct error_mix_pct error_bleed_pct error_lo_pct
print start_30us_ua branch_30us_ua start_share_pct
print settle_error_pct
rusage time
.endc
.end
