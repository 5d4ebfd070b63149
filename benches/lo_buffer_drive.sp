lo_buffer_drive: LO fundamental of one LO buffer at the switch gates that the core puts on its outputs

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../circuits/lo_buffer.sp

.param vdd=1.2

* SUPPLY AND BIAS
* The tail gate and the switch terminals sit at their levels from lo_buffer_gates at tt on the
* schematic receiver (ib_lo 0.318 V, sw_bias 0.792 V, drain_a 0.390 V, i_p 0.678 V).
vlo vdd 0 {vdd}
vpd pd 0 0
vib ib 0 0.318
vgate_bias sw_bias 0 0.792
vswitch_source drain_a 0 0.390
vswitch_drain drain_i 0 0.678

* LO SOURCES
* The I pair of plan 1, as lo_stimulus.sp drives it
.param f0=10.23meg lo_steps=137 tlo={1/(lo_steps*f0)} tramp=90p
vlo_p lo_p_emf 0 pulse(-0.4 0.4 0 {tramp} {tramp} {tlo/2-tramp} {tlo})
vlo_n lo_n_emf 0 pulse(0.4 -0.4 0 {tramp} {tramp} {tlo/2-tramp} {tlo})
rlo_p lo_p_emf lo_p 50
rlo_n lo_n_emf lo_n 50

xdut vdd 0 lo_p lo_n out_p out_n ib pd lo_buffer

* SWITCH-GATE LOAD ON EACH OUTPUT
* 40 fF of top-level line and 9 fF of the core's LO wiring before the coupling cap, 61 fF of the
* core's gate wiring after it (extracted core, build/extracted/core_merged.spice)
cline_p out_p 0 49f
cline_n out_n 0 49f
xcc_p out_p sw_p cap_cmim w=36.5u l=36.5u
xcc_n out_n sw_n cap_cmim w=36.5u l=36.5u
cwire_p sw_p 0 61f
cwire_n sw_n 0 61f
xrg_p sw_bias sw_p 0 rppd w=1u l=77.6u
xrg_n sw_bias sw_n 0 rppd w=1u l=77.6u
xsa_p drain_i sw_p drain_a 0 sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsb_p drain_i sw_p drain_a 0 sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsa_n drain_i sw_n drain_a 0 sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsb_n drain_i sw_n drain_a 0 sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u

.options method=gear reltol=1e-4 klu

.control
set wr_singlescale
save v(sw_p) v(sw_n) i(vlo)
* 30 ns of settling, then exactly 20 LO periods on a uniform 5 ps grid, the last point dropped
let flo = 137 * 10.23e6
tran 5p 44.27027n 30n 5p
linearize
let t = time - time[0]
let count = length(t) - 1
let w = 2 * pi * flo

* DFT AT f_LO AND 3 f_LO
let gate = v(sw_p)[0, count - 1] - v(sw_n)[0, count - 1]
let tk = t[0, count - 1]
let a1 = 2 * sqrt(mean(gate * cos(w * tk))^2 + mean(gate * sin(w * tk))^2)
let a3 = 2 * sqrt(mean(gate * cos(3 * w * tk))^2 + mean(gate * sin(3 * w * tk))^2)

* FIGURES
let lo_drive_mv = 1000 * a1
let lo_drive_hd3_db = 20 * log10(a3 / a1)
let lo_drive_idd_ma = -1000 * mean(i(vlo)[0, count - 1])
print lo_drive_mv lo_drive_hd3_db lo_drive_idd_ma
.endc
.end
