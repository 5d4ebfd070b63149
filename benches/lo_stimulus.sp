* FREQUENCY PLAN
* 1 GPS L1/L2, 2 Galileo E1/E5b, 3 GPS L1/L5 and Galileo E1/E5a. Every frequency is a whole number
* of steps, f0 for plans 1 and 2 and f0/2 for plan 3, so one step's period holds whole periods of
* the LO, both tones and all their products. Each test tone sits one step above its band centre.
.param plan=1
.param f0=10.23meg
.param plan_step={plan == 3 ? f0/2 : f0}
.param lo_steps={plan == 1 ? 137 : plan == 2 ? 136 : 269}
.param upper_steps={plan == 3 ? 309 : 155}
.param lower_steps={plan == 1 ? 121 : plan == 2 ? 119 : 231}
.param tlo={1/(lo_steps*plan_step)} tramp=90p
* The Q pair lags the I pair by lo_q_deg, 92 degrees for the specification's 2 degree quadrature error
.param lo_q_deg=92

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
