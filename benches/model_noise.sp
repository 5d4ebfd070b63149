* model noise: output noise at both IF ports with the LO frozen in one quarter of its period

* The switch gates are AC coupled, so a DC level at the LO pins cannot freeze the switches. The model
* command holds the four switch-gate nets behind the coupling capacitors instead, inside the core,
* each through 50 ohm with noisy=0 from a DC source: the driven pair at the mean plus and minus the
* gates' LO amplitude, the other pair at the mean, as at one phase's peak. .noise sees no switching,
* so the mixer noise from these runs is an estimate.

* SUPPLIES, LO, CIRCUIT AND IF LOADS
.include tones_stimulus.sp
vrf rf_emf 0 dc 0 ac 1

* The extracted core's resistor bodies are nets held by capacitors alone, and with two of the four
* frozen LO states the default solver (KLU breaks .noise) found them singular and spent about five
* minutes in gmin stepping. 1 Tohm from every node to ground settles them in seconds and moved every
* device's noise by under 1e-4.
.options rshunt=1e12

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
