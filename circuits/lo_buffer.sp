* LO buffer: two CML stages, the second one band-limited.

.subckt lo_buffer vdd vss in_p in_n out_p out_n ib

* TERMINATION AND AC COUPLING
xrterm_p in_p vss vss rppd w=10u l=1.92u
xrterm_n in_n vss vss rppd w=10u l=1.92u
xccouple_p in_p gate_p cap_cmim w=26u l=26u
xccouple_n in_n gate_n cap_cmim w=26u l=26u

* The gates take their DC level from the opposite first-stage output, so the
* first stage sits at its own output common mode and cancels its offset.
xrbias_p mid_n gate_p vss rppd w=1u l=7.7u
xrbias_n mid_p gate_n vss rppd w=1u l=7.7u

* TAIL MIRROR
xmdiode ib ib vss vss sg13_lv_nmos w=6u l=0.35u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u
xmtail1 tail1 ib vss vss sg13_lv_nmos w=120u l=0.35u ng=40 as=23.7p ad=22.8p ps=142u pd=135u
xmtail2 tail2 ib vss vss sg13_lv_nmos w=234u l=0.35u ng=78 as=45.4p ad=44.5p ps=270u pd=264u

* LIMITING STAGE
xm1p mid_n gate_p tail1 vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u
xm1n mid_p gate_n tail1 vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u
xrload1_p vdd mid_p vss rppd w=4u l=4.6u
xrload1_n vdd mid_n vss rppd w=4u l=4.6u

* BAND-LIMITED OUTPUT STAGE
xm2p out_n mid_p tail2 vss sg13_lv_nmos w=72u l=0.13u ng=18 as=14.9p ad=13.7p ps=87.4u pd=78.8u
xm2n out_p mid_n tail2 vss sg13_lv_nmos w=72u l=0.13u ng=18 as=14.9p ad=13.7p ps=87.4u pd=78.8u
xrload2_p vdd out_p vss rppd w=4u l=4.74u
xrload2_n vdd out_n vss rppd w=4u l=4.74u
xcload_p out_p vss cap_cmim w=12u l=10u
xcload_n out_n vss cap_cmim w=12u l=10u
.ends lo_buffer
