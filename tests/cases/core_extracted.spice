* flat core as an extraction writes it: fingers numbered, one with source and drain swapped, a dummy
.subckt core vdd vss rf ib_mix ib_bleed lo_ip lo_in lo_qp lo_qn if1_p if1_n if2_p if2_n
X0 xmix_i_p xmix_sw_ip xmix_drain_a vss sg13_lv_nmos w=4u l=0.13u
X1 xmix_drain_a xmix_sw_in xmix_i_n vss sg13_lv_nmos w=4u
+ l=0.13u
X2 xmix_i_n xmix_sw_ip xmix_drain_b vss sg13_lv_nmos w=4u l=0.13u
X3 vss vss vss vss sg13_lv_nmos w=4u l=0.13u
X4 xmix_drain_a xmix_gate_p vss vss sg13_lv_nmos w=6u l=0.13u
X5 lo_ip xmix_sw_ip cap_cmim w=31.6u l=31.6u
.ends
