* The IP in its package on the board. Every bench includes this file after its own sources, which
* drive the board pins: the supplies (vdd_lna, vdd_mix, vdd_lo, vdd_bias), rf_in through 50 ohm,
* the four LO pins (lo_ip, lo_in, lo_qp, lo_qn) through 50 ohm each, and pd_in, the input of the
* power-down buffer. Node 0 is the board's ground and vss_die the die's.

.include sg13g2_stdcell.spice

.subckt bond_wire a b l=1n r=0.1
lwire a mid {l}
rwire mid b {r}
.ends bond_wire

* The bench's ideal source sits on the pin too, so the pin is stiff and the bond wire is all the
* supply impedance that the die sees. The capacitor's 50 mohm of ESR damps the loop that it forms
* with its ESL and the source, which otherwise rings at 22 MHz after a supply ramp and swamps the
* source current that the start-up benches read.
.subckt board_decoupling pin
cboard pin esl 100n
lesl esl esr 0.5n
resr esr 0 0.05
.ends board_decoupling

* SUPPLY PINS
xdec_lna vdd_lna board_decoupling
xdec_mix vdd_mix board_decoupling
xdec_lo vdd_lo board_decoupling
xdec_bias vdd_bias board_decoupling
xbond_lna vdd_lna vdd_lna_die bond_wire
xbond_mix vdd_mix vdd_mix_die bond_wire
xbond_lo vdd_lo vdd_lo_die bond_wire
xbond_bias vdd_bias vdd_bias_die bond_wire

* GROUND
* four down-bonds in parallel
xbond_vss vss_die 0 bond_wire l=0.25n r=0.05

* RF PIN
* Lg is the off-chip wire-wound part, fitted with the bond wire in the input loop.
xlg rf_in rf_pin lumped_inductor l=9.5n q=30
xbond_rf rf_pin rf_pad bond_wire

* LO PINS
xbond_ip lo_ip lo_ip_pad bond_wire
xbond_in lo_in lo_in_pad bond_wire
xbond_qp lo_qp lo_qp_pad bond_wire
xbond_qn lo_qn lo_qn_pad bond_wire

* POWER-DOWN DRIVER
* the integrator's logic on the die, on vdd_bias
xpd_drive pd pd_in vdd_bias_die vss_die sg13g2_buf_2

* DIE AND IF LOADS
xdut rf_pad lo_ip_pad lo_in_pad lo_qp_pad lo_qn_pad if1_p if1_n if2_p if2_n pd vdd_lna_die vdd_mix_die vdd_lo_die vdd_bias_die vss_die duoband
xload1 if1_p if1_n vss_die if_load
xload2 if2_p if2_n vss_die if_load
