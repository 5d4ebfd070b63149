.subckt lo_buffer vdd vss in_p in_n out_p out_n ib pd

* TERMINATION AND AC COUPLING
xrterm_p in_p vss vss rppd w=10u l=1.65u        ; 50 ohm with contact heads
xrterm_n in_n vss vss rppd w=10u l=1.65u        ; 50 ohm with contact heads
xccouple_p in_p gate_p cap_cmim w=26u l=26u     ; 1 pF, ten times the pair input
xccouple_n in_n gate_n cap_cmim w=26u l=26u     ; 1 pF, ten times the pair input

* Each gate takes its DC level from the opposite first-stage output, which
* cancels the pair offset. The bias resistor is kept at 2 kohm so that the
* coupling caps recover in about 6 ns when the operating point was taken with
* the LO pins away from their mean (a pulse source that starts at its low level).
xrbias_p mid_n gate_p vss rppd w=1u l=7.7u      ; 2 ns with the coupling cap
xrbias_n mid_p gate_n vss rppd w=1u l=7.7u      ; 2 ns with the coupling cap

* TAIL MIRROR
* L = 1 um keeps gm/gds near 25, so the tails lose under 10% when their
* V_DS falls to 0.27 V at slow_cold.
xmdiode ib ib vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u          ; 6.3 uA/um, gm/ID 9.4, V_GS 0.41 (tt), 0.46 (ss -20 C)
xmtail1 tail1 ib vss vss sg13_lv_nmos w=228u l=1u ng=57 as=43.9p ad=43.9p ps=254u pd=254u      ; 57 units, 1.45 mA
xmtail2 tail2 ib vss vss sg13_lv_nmos w=236u l=1u ng=59 as=45.4p ad=45.4p ps=263u pd=263u      ; 59 units, 1.5 mA

* LIMITING STAGE
* The load pole sits at 0.7 f_LO, so the second stage is driven by a rounded
* triangle and shapes it toward a sinusoid.
xm1p mid_n gate_p tail1 vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u   ; gm/ID 12.7, 11.6 uA/um, fT 15 GHz, V_GS 0.52 (tt), 0.60 (ss -20 C)
xm1n mid_p gate_n tail1 vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u   ; gm/ID 12.7, 11.6 uA/um, fT 15 GHz, V_GS 0.52 (tt), 0.60 (ss -20 C)
xrload1_p vdd mid_p vss rppd w=4u l=4.62u       ; 320 ohm, 0.46 V swing
xrload1_n vdd mid_n vss rppd w=4u l=4.62u       ; 320 ohm, 0.46 V swing
xcmid_p mid_p vss cap_cmim w=15u l=15u          ; 0.34 pF, with the second-stage gates
xcmid_n mid_n vss cap_cmim w=15u l=15u          ; 0.34 pF, with the second-stage gates

* BAND-LIMITED OUTPUT STAGE
* The series resistor and the switch gates (two W 28 um gates and 40 fF of
* wire) form a second output pole near f_LO, so the mixer switch size is part
* of the LO waveform.
xm2p drain_n mid_p tail2 vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u    ; gm/ID 14.9, 6.3 uA/um, fT 10 GHz, V_GS 0.48 (tt), 0.56 (ss -20 C)
xm2n drain_p mid_n tail2 vss sg13_lv_nmos w=120u l=0.13u ng=30 as=24p ad=22.8p ps=140u pd=131u    ; gm/ID 14.9, 6.3 uA/um, fT 10 GHz, V_GS 0.48 (tt), 0.56 (ss -20 C)
xrload2_p vdd drain_p vss rppd w=4u l=7.08u     ; 480 ohm, common mode 0.35 V under vdd
xrload2_n vdd drain_n vss rppd w=4u l=7.08u     ; 480 ohm, common mode 0.35 V under vdd
xrseries_p drain_p out_p vss rppd w=1u l=2.31u  ; 670 ohm into the switch gates
xrseries_n drain_n out_n vss rppd w=1u l=2.31u  ; 670 ohm into the switch gates
.ends lo_buffer
