.subckt lo_buffer vdd vss in_p in_n out_p out_n ib pd

* POWER SWITCH AND DECOUPLING
* pd high opens the header, so every stack below holds two off devices in power-down (the header
* and its tail or mirror device). The header's on-resistance also damps the bond wire against the
* decoupling behind it.
xmheader rail pd vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145u pd=125u   ; 20 mV drop at 1.2 mA, about 17 ohm
xcdecouple vss rail vss vss sg13_hv_nmos w=20u l=4u ng=1 m=54   ; 20 pF of thick oxide, no gate current

* TERMINATION AND AC COUPLING
xrterm_p in_p vss vss rppd w=10u l=1.65u        ; 50 ohm with contact heads
xrterm_n in_n vss vss rppd w=10u l=1.65u        ; 50 ohm with contact heads
xccouple_p in_p gate_p cap_cmim w=26u l=26u     ; 1 pF, ten times the pair input
xccouple_n in_n gate_n cap_cmim w=26u l=26u     ; 1 pF, ten times the pair input

* The gates take the first stage's output common mode through 2 kohm, so the coupling caps
* recover in a few ns from an operating point taken with the LO pins away from their mean. Tying
* each gate to the opposite output instead loads the 1.4 kohm stage with its own inverted input.
xrcm_p mid_p mid_cm vss rppd w=1u l=38u         ; 10 kohm
xrcm_n mid_n mid_cm vss rppd w=1u l=38u         ; 10 kohm
xrbias_p mid_cm gate_p vss rppd w=1u l=7.7u     ; 2 kohm
xrbias_n mid_cm gate_n vss rppd w=1u l=7.7u     ; 2 kohm

* TAIL REFERENCE
* The loop puts V_GS of xmsense at ib across a replica of the load rppd, so the tails follow 1/R of
* the loads and the swing holds over the resistor corners. V_GS of an L = 1 um device at this
* density rises a few percent at ss and falls at ff, which offsets the slower switching at ss.
* ib is the tails' gate line, which the bias block clamps to vss in power-down.
xmsense ib sense vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 14 uA/um, V_GS 0.54 V (tt)
xmunit mirror_p ib vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u     ; one tail unit
xmp_diode mirror_p mirror_p rail rail sg13_lv_pmos w=6.6u l=1u ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u   ; V_SG 0.66 V puts the unit's drain near the tails'
xmp_replica sense mirror_p rail rail sg13_lv_pmos w=6.6u l=1u ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u
xrreplica sense vss vss rppd w=2u l=150u        ; 19.5 kohm, 28 uA at tt
* The tail gates and this cap make ib the loop's dominant pole (about 7% overshoot on a step of ib).
xcloop ib vss cap_cmim w=60u l=60u              ; 5.4 pF

* TAILS
* L = 1 um for gm/gds near 20; 0.18 V of V_DS remains at slow_cold.
xmtail1 tail1 ib vss vss sg13_lv_nmos w=104u l=1u ng=13 as=21p ad=21p ps=117u pd=117u          ; 13 units, 0.33 mA
xmtail2 tail2 ib vss vss sg13_lv_nmos w=256u l=1u ng=32 as=51p ad=48.6p ps=285u pd=268u        ; 32 units, 0.83 mA

* LIMITING STAGE
* The load pole sits near 0.7 f_LO, so the second stage sees a rounded triangle.
xm1p mid_n gate_p tail1 vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u   ; gm/ID 12
xm1n mid_p gate_n tail1 vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u   ; gm/ID 12
xrload1_p rail mid_p vss rppd w=1u l=5.1u       ; 1.4 kohm, 0.45 V swing
xrload1_n rail mid_n vss rppd w=1u l=5.1u       ; 1.4 kohm, 0.45 V swing
xcmid_p mid_p vss cap_cmim w=7.75u l=7.75u      ; 90 fF, HD3 at the gates against their swing
xcmid_n mid_n vss cap_cmim w=7.75u l=7.75u      ; 90 fF, HD3 at the gates against their swing

* BAND-LIMITED OUTPUT STAGE
* The loads and the switch gates (two W 28 um gates, 40 fF of line and the core's wiring, about
* 0.13 pF) put the output pole near 0.9 f_LO, so the mixer switch size is part of the LO waveform.
xm2p out_n mid_p tail2 vss sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=35u pd=35u    ; gm/ID 12 at balance
xm2n out_p mid_n tail2 vss sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=35u pd=35u    ; gm/ID 12 at balance
xrload2_p rail out_p vss rppd w=2u l=6.9u       ; 930 ohm, common mode 0.4 V under vdd
xrload2_n rail out_n vss rppd w=2u l=6.9u       ; 930 ohm, common mode 0.4 V under vdd
.ends lo_buffer
