.subckt lo_buffer vdd vss in_p in_n out_p out_n ib pd

* POWER SWITCH AND DECOUPLING
* pd high opens the header, so every stack below holds two off devices in power-down (the header
* and its tail or mirror device). The header's on-resistance also damps the bond wire against the
* decoupling behind it.
xmheader rail pd vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=25.8p ad=22.8p ps=145u pd=125u   ; 22 mV drop at 1.3 mA, about 17 ohm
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

* TAILS
* ib is the tails' gate line from the bias block's LO reference, shared with the other buffer and
* clamped to vss in power-down. Each tail is a row of the reference's 16 um by 2 um unit. Their
* mismatch sets the I/Q amplitude ratio, so the units are four times the area that gm/gds alone needs.
xmtail1 tail1 ib vss vss sg13_lv_nmos w=208u l=2u ng=13 as=41.9p ad=41.9p ps=229u pd=229u      ; 13 units, 0.33 mA
xmtail2 tail2 ib vss vss sg13_lv_nmos w=592u l=2u ng=37 as=115p ad=115p ps=622u pd=622u        ; 37 units, 0.96 mA

* LIMITING STAGE
* The load pole sits near 0.7 f_LO, so the second stage sees a rounded triangle.
xm1p mid_n gate_p tail1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u   ; gm/ID 12, even fingers for the common-centroid row
xm1n mid_p gate_n tail1 vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u   ; gm/ID 12, even fingers for the common-centroid row
xrload1_p rail mid_p vss rppd w=2u l=10.5u      ; 1.4 kohm, 0.45 V swing
xrload1_n rail mid_n vss rppd w=2u l=10.5u      ; 1.4 kohm, 0.45 V swing
xcmid_p mid_p vss cap_cmim w=6.3u l=6.3u        ; 60 fF, with about 30 fF of drawn wiring the 90 fF that sets HD3 at the gates
xcmid_n mid_n vss cap_cmim w=6.3u l=6.3u        ; 60 fF, with about 30 fF of drawn wiring the 90 fF that sets HD3 at the gates

* BAND-LIMITED OUTPUT STAGE
* The loads and the switch gates (two W 28 um gates behind 2 pF, 40 fF of line and the core's
* wiring, about 0.13 pF) put the output pole near 0.9 f_LO, so the mixer switch size is part of the
* LO waveform. At the low peak the on device sits near the triode edge, so a larger load buys little
* swing, and the tail current sets it.
xm2p out_n mid_p tail2 vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.6u pd=31u    ; gm/ID 11 at balance, even fingers
xm2n out_p mid_n tail2 vss sg13_lv_nmos w=28u l=0.13u ng=8 as=6.37p ad=5.32p ps=38.6u pd=31u    ; gm/ID 11 at balance, even fingers
xrload2_p rail out_p vss rppd w=4u l=14u        ; 930 ohm, common mode 0.45 V under vdd
xrload2_n rail out_n vss rppd w=4u l=14u        ; 930 ohm, common mode 0.45 V under vdd
.ends lo_buffer
