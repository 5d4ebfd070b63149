.include mixer.sp
.include polyphase.sp
.include if_load.sp

.subckt core vdd vss rf ib_mix ib_bleed lo_ip lo_in lo_qp lo_qn if1_p if1_n if2_p if2_n

* MIXER
xmix vdd vss rf ib_mix ib_bleed lo_ip lo_in lo_qp lo_qn i_p i_n q_p q_n mixer

* POLYPHASE FILTERS
* The L2 filter takes the quadrature outputs in swapped order, so it passes the opposite sequence.
xppf_l1 i_p q_p i_n q_n if1_p l1_q if1_n l1_qb vss polyphase
xppf_l2 i_p q_n i_n q_p if2_p l2_q if2_n l2_qb vss polyphase

* DUMMY LOADS
* The 90 and 270 degree outputs see the same load as the ports, to keep each filter balanced.
xdummy_l1 l1_q l1_qb vss if_load
xdummy_l2 l2_q l2_qb vss if_load

* SUPPLY DECOUPLING
* Without it the mixer's supply on the die is the 1 nH bond alone, about 18 ohm at 2 f_LO and
* 120 ohm at 10 GHz. 100 pF of thick-oxide MOS puts the resonance near 500 MHz, and four fifths of it
* sit behind 3.5 ohm of rsil, about the resonance's characteristic impedance, so the supply peaks
* near 6.6 ohm.
xmdec vss vdd vss vss sg13_hv_nmos w=10u l=5u ng=1 m=89 as=5p ad=5p ps=21u pd=21u
xrdamp vdd damp vss rsil w=20u l=10u
xmdamp vss damp vss vss sg13_hv_nmos w=10u l=5u ng=1 m=356 as=5p ad=5p ps=21u pd=21u

.ends core
