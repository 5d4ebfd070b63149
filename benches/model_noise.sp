* model noise: output noise at both IF ports with the LO frozen at one quarter of its period

* The model command sets lo_i_start and lo_q_start at LO STATE. In each quarter of the LO period one
* pair is driven and the other sits at its midpoint, so one switch on each transconductor drain
* conducts; .noise sees no switching, so the mixer noise from these runs is an estimate.

* SUPPLIES, LO, CIRCUIT AND IF LOADS
.include tones_stimulus.sp
vrf rf_emf 0 dc 0 ac 1

* LO STATE

.control
set wr_singlescale
set wr_vecnames
* One summary a point gives the contribution of every device. Some of the kit's noise vectors
* have spaces in their names, so the command lists the devices whose totals are written.
noise v(if1_p, if1_n) vrf lin 1 184.14e6 184.14e6 1
* L1 DEVICES
noise v(if2_p, if2_n) vrf lin 1 163.68e6 163.68e6 1
* L2 DEVICES
.endc
.end
