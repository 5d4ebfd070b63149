* flat netlist as Magic writes it: fingers of one switch either way round, a second switch, decoupling units
.subckt core vdd vss lo_ip i_p i_n
X0 i_p xmix_sw_ip xmix_drain_a vss sg13_lv_nmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.13u pre_layout=0
X1 xmix_drain_a xmix_sw_ip i_p vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u
+ l=0.13u pre_layout=0
X2 i_n xmix_sw_ip xmix_drain_b vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X3 vss vdd vss vss sg13_hv_nmos w=20u l=2u as=5p ad=5p ps=21u pd=21u
X4 vss vdd vss vss sg13_hv_nmos w=20u l=2u as=5p ad=5p ps=21u pd=21u
X5 vss vdd vss vss sg13_hv_nmos w=20u l=2u as=5p ad=5p ps=21u pd=21u
X6 lo_ip xmix_sw_ip cap_cmim l=31.6u w=31.6u
X7 net_1 i_p vss rsil l=23.42u w=0.5u
X8 net_1 i_n vss rsil l=23.42u w=0.5u
Cw0 i_p i_n 1f
Cw1 i_n i_p 2f
Cw2 i_p vss 3e-15
Rfloat0 net_1 0 1e15
.ends core
