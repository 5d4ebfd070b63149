.subckt bias vdd vss pd ib_lna ib_mix ib_bleed ib_lo

* BETA MULTIPLIER
* Sized at slow_cold (ss -20 C table, 42 uA a branch), where the PMOS and NMOS gate drives must
* fit 1.08 V. The core runs in weak to moderate inversion, so the current is roughly PTAT over R.
* gm/ID 15, 1.3 uA/um at V_GS 0.37 V
xmn_diode gate_n gate_n vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* four units of the diode device, gm/ID 24 at 0.30 V
xmn_unit1 gate_p gate_n degen vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xmn_unit2 gate_p gate_n degen vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xmn_unit3 gate_p gate_n degen vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xmn_unit4 gate_p gate_n degen vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* 1.69 kohm sets 55 uA at tt. Three quarters of it is rsil, whose +3100 ppm/K takes out most of
* the PTAT rise, so every block gets 42 uA at slow_cold and 47 uA at slow_hot (33 and 51 uA with
* rppd alone). The cold corners set the gain and S11 margins, the hot ones had current to spare.
* The rsil is drawn as four 21.75 um segments, which give 1243 ohm at tt with their own heads,
* as one 91 um segment did.
xr_ref degen ref_mid vss rppd w=2u l=2.99u
xr_ref_sil1 ref_mid ref_sil1 vss rsil w=0.5u l=21.75u
xr_ref_sil2 ref_sil1 ref_sil2 vss rsil w=0.5u l=21.75u
xr_ref_sil3 ref_sil2 ref_sil3 vss rsil w=0.5u l=21.75u
xr_ref_sil4 ref_sil3 vss vss rsil w=0.5u l=21.75u
* gm/ID 23, 0.18 uA/um at V_GS 0.46 V
xmp_diode gate_p gate_p vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xmp_mirror gate_n gate_p vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* START-UP
* The sense node is pulled up by a sub-microamp PMOS and pulled down by a copy of the diode
* current. With the loop running the pull-down is at least six times stronger than the pull-up
* at every corner, so sense sits within 15 mV of vss and xmstart carries under a nanoamp. At
* zero current sense sits at vdd and xmstart pulls gate_p down until the loop takes over.
* 0.3 to 1 uA from slow_hot to fast_cold. Its gate is pd, so it carries nothing in power-down,
* and sense is held at vss there. Left enabled, xmstart would fight the gate_p clamp below.
xmpullup sense pd vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; W/L of 0.15 um by 10 um at the narrowest finger that the kit's PCell contacts plainly
xmsense_off sense pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, sense carries under 1 uA
* one eighth of the diode, 5 to 8.5 uA when saturated
xmsense sense gate_n vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 12 to 36 uA when on, enough to move the 12 pF of gate_p in under a microsecond
xmstart gate_p sense vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* PMOS OUTPUTS
* copies of xmp_diode, within 3% from 0.4 to 0.7 V at the load and saturated down to 0.38 V of V_DS
xmp_lna ib_lna gate_p vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xmp_mix ib_mix gate_p vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
xmp_lo ib_lo gate_p vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

* LO TAIL REFERENCE
* One loop sets the tails of both LO buffers, so its own mismatch moves both amplitudes together.
* It puts V_GS of xmlo_sense at the xmp_lo current across a replica of the buffers' load rppd, so
* the tails follow 1/R of the loads and the swing holds over the resistor corners. ib_lo is the
* tails' gate line.
xmlo_sense ib_lo lo_sense vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 14 uA/um, V_GS 0.54 V (tt)
xmlo_unit lo_mirror ib_lo vss vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.7u pd=32.7u    ; one tail unit, 1.75 uA/um, V_DSsat 0.17 V
xmlo_diode lo_mirror lo_mirror vdd vdd sg13_lv_pmos w=6.6u l=1u ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u   ; V_SG 0.66 V puts the unit's drain near the tails'
xmlo_replica lo_sense lo_mirror vdd vdd sg13_lv_pmos w=6.6u l=1u ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u
* 19.4 kohm in six segments of 24.77 um, heads included, 28 uA at tt
xrlo_replica1 lo_sense lo_rep1 vss rppd w=2u l=24.77u
xrlo_replica2 lo_rep1 lo_rep2 vss rppd w=2u l=24.77u
xrlo_replica3 lo_rep2 lo_rep3 vss rppd w=2u l=24.77u
xrlo_replica4 lo_rep3 lo_rep4 vss rppd w=2u l=24.77u
xrlo_replica5 lo_rep4 lo_rep5 vss rppd w=2u l=24.77u
xrlo_replica6 lo_rep5 vss vss rppd w=2u l=24.77u
* The tail gates of both buffers and this cap make ib_lo the loop's dominant pole.
xclo_loop ib_lo vss cap_cmim w=60u l=60u        ; 5.4 pF

* NMOS BLEED OUTPUT
* The NMOS gm/gds is only 30 to 40 even at L = 2 um, so the bleed sink is cascoded. A replica
* branch with a resistor between the cascode gate and the mirror gate holds both mirror devices
* at nearly the same V_DS (0.16 to 0.24 V). The resistor drop follows the bias current, which
* still rises from cold to hot, like the weak-inversion V_DSsat that it has to cover.
xmp_replica cascode_n gate_p vdd vdd sg13_lv_pmos w=240u l=1u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u
* 4.2 kohm, 0.19 to 0.26 V from slow_cold to fast_cold
xr_cascode cascode_n mirror_n vss rppd w=1u l=16u
* The sink devices sit deep in weak inversion, where a wider device still lowers V_DSsat by 10 to
* 15 mV. That keeps both devices saturated at ss 85 C, 1.08 V with res and cap bcs (ib_bleed 0.40 V).
* gm/ID 28, 0.33 uA/um at V_GS 0.30 V
xmn_replica_cascode mirror_n cascode_n replica_mid vss sg13_lv_nmos w=128u l=1u ng=16 as=26.7p ad=24.3p ps=151u pd=134u
xmn_bleed_cascode ib_bleed cascode_n bleed_mid vss sg13_lv_nmos w=128u l=1u ng=16 as=26.7p ad=24.3p ps=151u pd=134u
* gm/ID 26, 0.22 uA/um at V_GS 0.29 V, V_DSsat 0.10 V
xmn_replica replica_mid mirror_n vss vss sg13_lv_nmos w=192u l=2u ng=24 as=38.9p ad=36.5p ps=218u pd=201u
xmn_bleed bleed_mid mirror_n vss vss sg13_lv_nmos w=192u l=2u ng=24 as=38.9p ad=36.5p ps=218u pd=201u

* POWER-DOWN
* On release the clamps let go with gate_n at vss and gate_p at vdd, so the start-up restarts the
* loop from zero as at power-up. Every switch is L = 0.13 um, where sg13_lv_nmos leaks least per um.

* inverter for the PMOS clamps
xmpd_inv_p pd_n pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, drives two 2 um gates
xmpd_inv_n pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* core loop to its off rails
* 2 um take gate_p's 12 pF to vdd in about 40 ns and hold it within 2 mV against the units' leakage
xmoff_gate_p gate_p pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoff_gate_n gate_n pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sinks the mirror's 55 uA while gate_p rises

* reference lines to their off rails
* A reference line that is only cut leaves its mirror draining through its own diode as 1/t, so each
* line is clamped where it leaves the block. An off output leaks under 40 nA at ff, 85 C, so 1 um
* holds its line within 0.1 mV of the rail.
xmoff_lna ib_lna pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff_mix ib_mix pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff_lo ib_lo pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff_bleed ib_bleed pd_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleed replica and cascode branch
xmoff_mirror_n mirror_n pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; cascode_n follows through xr_cascode

.ends bias
