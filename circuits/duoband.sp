.include inductor.sp
.include bias.sp
.include lna.sp
.include lo_buffer.sp
.include core.sp

.subckt duoband rf_pad lo_ip lo_in lo_qp lo_qn if1_p if1_n if2_p if2_n pd vdd_lna vdd_mix vdd_lo vdd_bias vss

* RF PAD
* Lg and the bond wire are off the die, so the pad and ESD join the match on the die's side.
xpad_rf rf_pad vss cparasitic c=80f
xesd_rf_p vdd_lna rf_pad vss diodevdd_2kv
xesd_rf_n vdd_lna rf_pad vss diodevss_2kv

* LNA
xlna vdd_lna vss rf_pad lna_src lna_tank lna_out ib_lna pd lna
xls lna_src vss lumped_inductor l=2.0n q=10
xlload vdd_lna lna_tank lumped_inductor l=6.8n q=10
xw_lna lna_out vss cparasitic c=30f

* LO INPUTS
xpad_ip lo_ip vss cparasitic c=80f
xpad_in lo_in vss cparasitic c=80f
xpad_qp lo_qp vss cparasitic c=80f
xpad_qn lo_qn vss cparasitic c=80f
xesd_ip_p vdd_lo lo_ip vss diodevdd_2kv
xesd_ip_n vdd_lo lo_ip vss diodevss_2kv
xesd_in_p vdd_lo lo_in vss diodevdd_2kv
xesd_in_n vdd_lo lo_in vss diodevss_2kv
xesd_qp_p vdd_lo lo_qp vss diodevdd_2kv
xesd_qp_n vdd_lo lo_qp vss diodevss_2kv
xesd_qn_p vdd_lo lo_qn vss diodevdd_2kv
xesd_qn_n vdd_lo lo_qn vss diodevss_2kv

* LO BUFFERS
xlo_i vdd_lo vss lo_ip lo_in lo_i_p lo_i_n ib_lo pd lo_buffer
xlo_q vdd_lo vss lo_qp lo_qn lo_q_p lo_q_n ib_lo pd lo_buffer

* CORE
* LO lines from the buffers to the switch quads
xw_lo_ip lo_i_p vss cparasitic c=40f
xw_lo_in lo_i_n vss cparasitic c=40f
xw_lo_qp lo_q_p vss cparasitic c=40f
xw_lo_qn lo_q_n vss cparasitic c=40f
xcore vdd_mix vss lna_out ib_mix ib_bleed lo_i_p lo_i_n lo_q_p lo_q_n if1_p if1_n if2_p if2_n core

* BIAS
xbias vdd_bias vss pd ib_lna ib_mix ib_bleed ib_lo bias
* lines from the bias block to the blocks
xw_ib_lna ib_lna vss cparasitic c=20f
xw_ib_mix ib_mix vss cparasitic c=20f
xw_ib_bleed ib_bleed vss cparasitic c=20f
xw_ib_lo ib_lo vss cparasitic c=40f             ; runs to both buffers
.ends duoband
