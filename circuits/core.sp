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
* 120 ohm at 10 GHz. 100 pF puts the resonance near 550 MHz, and four fifths of it sit behind about
* 3.5 ohm, near the resonance's characteristic impedance, so the supply peaks near 6 ohm.
* The model puts rgo = 35 ohm in series with every MOS instance, so the direct fifth is cmim over
* the MOS array, and the rsil is shortened by the 1.3 ohm that the 90 MOS units add.
xmdec vdd vss cap_cmim w=36.5u l=36.5u m=10   ; 20 pF
xrdamp vdd damp vss rsil w=20u l=6.5u          ; 2.3 ohm
xmdamp vss damp vss vss sg13_hv_nmos w=100u l=2u ng=1 m=90 as=19p ad=19p ps=0.38u pd=0.38u   ; 80 pF, 2 um keeps the channel's RC corner near 10 GHz

.ends core
