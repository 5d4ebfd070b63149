* LO and tone frequencies, all multiples of f0
.param f0=10.23meg tlo={1/(137*f0)} tramp=90p
* The Q pair lags the I pair by lo_q_deg, 92 degrees for the specification's 2 degree quadrature error
.param lo_q_deg=92

* SUPPLIES
vlna vdd_lna 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
vbias vdd_bias 0 {vdd}

* RF SOURCE IMPEDANCE
* The deck drives rf_emf with the tones.
rsrc rf_emf rf_in 50

* LO SOURCES
* 0.8 V peak-to-peak EMF trapezoids behind 50 ohm
vlo_ip lo_ip_emf 0 pulse(-0.4 0.4 0 {tramp} {tramp} {tlo/2-tramp} {tlo})
vlo_in lo_in_emf 0 pulse(0.4 -0.4 0 {tramp} {tramp} {tlo/2-tramp} {tlo})
vlo_qp lo_qp_emf 0 pulse(-0.4 0.4 {tlo*lo_q_deg/360} {tramp} {tramp} {tlo/2-tramp} {tlo})
vlo_qn lo_qn_emf 0 pulse(0.4 -0.4 {tlo*lo_q_deg/360} {tramp} {tramp} {tlo/2-tramp} {tlo})
rlo_ip lo_ip_emf lo_ip 50
rlo_in lo_in_emf lo_in 50
rlo_qp lo_qp_emf lo_qp 50
rlo_qn lo_qn_emf lo_qn 50

* CIRCUIT AND IF LOADS
xdut rf_in lo_ip lo_in lo_qp lo_qn if1_p if1_n if2_p if2_n vdd_lna vdd_mix vdd_lo vdd_bias 0 duoband
xload1 if1_p if1_n 0 if_load
xload2 if2_p if2_n 0 if_load
