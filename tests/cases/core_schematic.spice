* switch quads of a schematic core, cut down to what the switch search reads
.subckt mixer vdd vss rf ib ibleed lo_ip lo_in lo_qp lo_qn i_p i_n q_p q_n
xcc_ip lo_ip sw_ip cap_cmim w=31.6u l=31.6u
xmgm_p drain_a gate_p vss vss sg13_lv_nmos w=48u l=0.13u ng=8
xmgm_n drain_b gate_n vss vss sg13_lv_nmos w=48u l=0.13u ng=8
xsa_ip i_p sw_ip drain_a vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa_in i_n sw_in drain_a vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa_qp q_p sw_qp drain_a vss sg13_lv_nmos w=16u l=0.13u ng=4
xsa_qn q_n sw_qn drain_a vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb_ip i_n sw_ip drain_b vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb_in i_p sw_in drain_b vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb_qp q_n sw_qp drain_b vss sg13_lv_nmos w=16u l=0.13u ng=4
xsb_qn q_p sw_qn drain_b vss sg13_lv_nmos w=16u l=0.13u ng=4
xrl_ip vdd i_p vss rppd w=2u l=13.7u
.ends mixer
.subckt core vdd vss rf ib_mix ib_bleed lo_ip lo_in lo_qp lo_qn if1_p if1_n if2_p if2_n
xmix vdd vss rf ib_mix ib_bleed lo_ip lo_in lo_qp lo_qn i_p i_n q_p q_n mixer
.ends core
