.subckt mixer vdd vss rf ib ibleed lo_ip lo_in lo_qp lo_qn i_p i_n q_p q_n
* Sizes quote the tt 27 C gm/ID table (L 0.13 um, V_DS 0.3 V) unless a line says otherwise.

* TRANSCONDUCTOR BIAS
* 24:1 mirror from ib at the same current density as the pair, 25 uA/um
xmref ib ib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrbias_p ib gate_p vss rppd w=1u l=77.6u  ; 20 kohm, far above the LNA's output impedance
xrbias_n ib gate_n vss rppd w=1u l=77.6u
xcin rf gate_p cap_cmim w=36.5u l=36.5u    ; 2 pF, 0.4 dB divider against the gate's 100 fF
xcac gate_n vss cap_cmim w=36.5u l=36.5u   ; 2 pF AC ground of the idle gate

* TRANSCONDUCTOR
* gm/ID 10 at 1.2 mA: 23 uA/um, 12 mS, fT 23 GHz; sources grounded, no tail
xmgm_p drain_a gate_p vss vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u
xmgm_n drain_b gate_n vss vss sg13_lv_nmos w=48u l=0.13u ng=8 as=10.9p ad=9.12p ps=63.6u pd=51u

* BLEED
* 8:1 from ibleed gives 0.4 mA, a third of the pair current, so the quads carry 0.8 mA a side. A larger
* bleed lets a -28 dBm tone starve the quads, which then set the compression point.
xmbref ibleed ibleed vdd vdd sg13_lv_pmos w=8u l=0.35u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u  ; V_SG 0.64 V at ss 85 C, so ibleed stays above 0.38 V at 1.08 V
xmbleed_a drain_a ibleed vdd vdd sg13_lv_pmos w=64u l=0.35u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u  ; gm/ID 7.8 at 6.25 uA/um, V_DSsat 0.23 V
xmbleed_b drain_b ibleed vdd vdd sg13_lv_pmos w=64u l=0.35u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
xcvbp ibleed vdd cap_cmim w=20u l=20u         ; 0.6 pF, keeps LO ripple off the bleed gates

* LO COUPLING AND GATE BIAS
* The LO reaches the switch gates through cmims, and all eight gates take one DC level through equal
* resistors, so mismatch in the LO buffers moves only the LO amplitude and timing at the gates, not
* the crossings of adjacent phases.
xcc_ip lo_ip sw_ip cap_cmim w=36.5u l=36.5u   ; 2 pF, 4% divider loss against the gates and their wiring
xcc_in lo_in sw_in cap_cmim w=36.5u l=36.5u
xcc_qp lo_qp sw_qp cap_cmim w=36.5u l=36.5u
xcc_qn lo_qn sw_qn cap_cmim w=36.5u l=36.5u
xrg_ip sw_bias sw_ip vss rppd w=1u l=77.6u    ; 20 kohm, 4 MHz corner and 40 ns time constant with the coupling cap
xrg_in sw_bias sw_in vss rppd w=1u l=77.6u
xrg_qp sw_bias sw_qp vss rppd w=1u l=77.6u
xrg_qn sw_bias sw_qn vss rppd w=1u l=77.6u

* The gate level sits one I R drop under vdd. Its current is a copy of ib, which the bias block
* clamps to vss in power-down, so the source then draws nothing.
xmgb sw_bias ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; half of ib
xrgb vdd sw_bias vss rppd w=1u l=59u          ; 15 kohm, 0.41 V at tt
xcgb sw_bias vss cap_cmim w=25.8u l=25.8u     ; 1 pF, holds the level against the gates' LO currents

* SWITCHING QUADS
* 0.8 mA a side at 29 uA/um, gm/ID 9.5, V_GS 0.61 V, so the drains sit one V_GS under the LO high level.
* Narrower switches pull the drains down far enough to put the transconductor in triode at a large tone's peak.
xsa_ip i_p sw_ip drain_a vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsa_in i_n sw_in drain_a vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsa_qp q_p sw_qp drain_a vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsa_qn q_n sw_qn drain_a vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsb_ip i_n sw_ip drain_b vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsb_in i_p sw_in drain_b vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsb_qp q_n sw_qp drain_b vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u
xsb_qn q_p sw_qn drain_b vss sg13_lv_nmos w=28u l=0.13u ng=4 as=7.42p ad=5.32p ps=44.1u pd=29.5u

* LOADS
* 1 kohm at 0.4 mA average drops 0.4 V, so the switches stay saturated at 1.08 V. Both filters' inputs set
* most of the IF impedance (about 270 ohm), so this load costs only about 1 dB of gain against 1.8 kohm.
xrl_ip vdd i_p vss rppd w=2u l=7.5u
xrl_in vdd i_n vss rppd w=2u l=7.5u
xrl_qp vdd q_p vss rppd w=2u l=7.5u
xrl_qn vdd q_n vss rppd w=2u l=7.5u
* 150 fF puts the output pole at about 1 GHz, under 2 f_LO
xcl_ip i_p vss cap_cmim w=10u l=10u
xcl_in i_n vss cap_cmim w=10u l=10u
xcl_qp q_p vss cap_cmim w=10u l=10u
xcl_qn q_n vss cap_cmim w=10u l=10u

.ends mixer
