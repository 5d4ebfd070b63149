.subckt lo_buffer vdd vss in_p in_n out_p out_n ib pd

* POWER SWITCH AND DECOUPLING
* pd opens the header, so every stack below holds it and its own off tail in power-down. Its
* on-resistance also damps the bond wire against the decoupling behind it.
xmheader rail pd vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
xcdecouple vss rail vss vss sg13_hv_nmos w=20u l=4u ng=1 m=54

* TERMINATION AND AC COUPLING
xrterm_p in_p vss vss rppd w=10u l=1.65u        ; 50 ohm with contact heads
xrterm_n in_n vss vss rppd w=10u l=1.65u        ; 50 ohm with contact heads
xccouple_p in_p gate_p cap_cmim w=26u l=26u     ; 1 pF, ten times the pair input
xccouple_n in_n gate_n cap_cmim w=26u l=26u     ; 1 pF, ten times the pair input

* The gates take the first stage's output common mode through 2 kohm, so the coupling caps
* recover in a few ns from an operating point taken with the LO pins away from their mean. Tying
* each gate to the opposite output would load the 1.4 kohm stage with its own inverted input.
xrcm_p mid_p mid_cm vss rppd w=1u l=38u
xrcm_n mid_n mid_cm vss rppd w=1u l=38u
xrbias_p mid_cm gate_p vss rppd w=1u l=7.7u
xrbias_n mid_cm gate_n vss rppd w=1u l=7.7u

* TAIL REFERENCE
* The loop holds V_GS of xmsense at ib, plus ib across xrsense_s, on a replica of the load rppd,
* so the tail currents follow 1/R of the loads and the swing holds over the resistor corners.
* ib is the gate line of the tails, which the bias block clamps to vss in power-down.
xmsense ib sense vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmunit mirror_p ib vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmp_diode mirror_p mirror_p rail rail sg13_lv_pmos w=6.6u l=1u ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u
xmp_replica sense mirror_p rail rail sg13_lv_pmos w=6.6u l=1u ng=1 as=2.24p ad=2.24p ps=13.9u pd=13.9u
xrreplica sense vss vss rppd w=2u l=150u
* loop compensation with the tail gates
xcloop ib vss cap_cmim w=60u l=60u

* TAILS
xmtail1 tail1 ib vss vss sg13_lv_nmos w=104u l=1u ng=13 as=21p ad=21p ps=117u pd=117u
xmtail2 tail2 ib vss vss sg13_lv_nmos w=256u l=1u ng=32 as=51p ad=48.6p ps=285u pd=268u

* LIMITING STAGE
xm1p mid_n gate_p tail1 vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xm1n mid_p gate_n tail1 vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
xrload1_p rail mid_p vss rppd w=1u l=5.1u
xrload1_n rail mid_n vss rppd w=1u l=5.1u
xcmid_p mid_p vss cap_cmim w=7.75u l=7.75u
xcmid_n mid_n vss cap_cmim w=7.75u l=7.75u

* BAND-LIMITED OUTPUT STAGE
xm2p out_n mid_p tail2 vss sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=35u pd=35u
xm2n out_p mid_n tail2 vss sg13_lv_nmos w=28u l=0.13u ng=7 as=5.92p ad=5.92p ps=35u pd=35u
xrload2_p rail out_p vss rppd w=2u l=6.9u
xrload2_n rail out_n vss rppd w=2u l=6.9u
.ends lo_buffer
