LNA stability in the package, two-port factor and a current kick at its output

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.include ../circuits/duoband.sp
.include ../circuits/if_load.sp

.param vdd=1.2

* SUPPLIES
vlna vdd_lna 0 {vdd}
vmix vdd_mix 0 {vdd}
vlo vdd_lo 0 {vdd}
vbias vdd_bias 0 {vdd}
vpd pd_in 0 0

* PORT 1, BOARD SIDE OF LG
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_in 50

* PORT 2 AND KICK
* The current source is open at AC, so it leaves lna_out loaded by the core alone. Port 2 is
* referred to vss_die, because the ground bond is shared with port 1.
ikick vss_die xdut.lna_out dc 0 ac 0 pulse(0 1m 100p 5p 5p 45p 1)

* LO SOURCES AT 0 V
vlo_ip lo_ip_emf 0 0
vlo_in lo_in_emf 0 0
vlo_qp lo_qp_emf 0 0
vlo_qn lo_qn_emf 0 0
rlo_ip lo_ip_emf lo_ip 50
rlo_in lo_in_emf lo_in 50
rlo_qp lo_qp_emf lo_qp 50
rlo_qn lo_qn_emf lo_qn 50

* PACKAGE, CIRCUIT AND IF LOADS
.include package.sp

.options klu

.control
* PORT 1 DRIVEN
ac dec 100 0.1e9 20e9
set first = $curplot
let v1a = v(rf_in)
let v2a = v(xdut.lna_out) - v(vss_die)

* PORT 2 DRIVEN
alter @vrf[acmag] = 0
alter @ikick[acmag] = 1
ac dec 100 0.1e9 20e9
let v1a = {$first}.v1a
let v2a = {$first}.v2a
let v1b = v(rf_in)
let v2b = v(xdut.lna_out) - v(vss_die)

* Z from the two drives: port 1 current is (V_emf - V1)/50, port 2 current is 0 or 1
let i1a = (1 - v1a)/50
let i1b = -v1b/50
let z11 = v1a/i1a
let z21 = v2a/i1a
let z12 = v1b - z11*i1b
let z22 = v2b - z21*i1b

* S in 50 ohm at both ports
let n11 = z11/50
let n12 = z12/50
let n21 = z21/50
let n22 = z22/50
let den = (n11 + 1)*(n22 + 1) - n12*n21
let s11 = ((n11 - 1)*(n22 + 1) - n12*n21)/den
let s12 = 2*n12/den
let s21 = 2*n21/den
let s22 = ((n11 + 1)*(n22 - 1) - n12*n21)/den

* Edwards-Sinsky factor, load side
let delta = s11*s22 - s12*s21
let s11_conj = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2)/(mag(s22 - s11_conj*delta) + mag(s12*s21))
let mu_min = vecmin(mu)
let at_min = mu eq mu_min
let mu_freq_ghz = mean(real(frequency)*at_min)/mean(at_min)/1e9
echo "mu_min = $&mu_min"
echo "mu_freq_ghz = $&mu_freq_ghz"

* RING PERIOD BOUND
* The output impedance with port 1 terminated peaks at the load tank, whose period sets the length
* of the transient.
let z_out = z22 - z12*z21/(z11 + 50)
let z_out_mag = mag(z_out)
let at_peak = z_out_mag eq vecmax(z_out_mag)
let tank_ghz = mean(real(frequency)*at_peak)/mean(at_peak)/1e9
echo "tank_ghz = $&tank_ghz"
let tank_period = 1e-9/tank_ghz
let tstop = 155e-12 + 12*tank_period
let tmax = tank_period/50
if tmax > 2e-12
  let tmax = 2e-12
end
let kick_window = 155e-12 + tank_period
set tank_period = "$&tank_period"
set kick_window = "$&kick_window"

* KICK
* The pulse ends at 155 ps, and the kick's first swing is mostly the load tank's. The ring is timed
* from the 5th to the 25th crossing of the output's rest level after the pulse, and its first cycle
* starts at the 5th crossing. A response that crosses fewer than 25 times has no ring to time, and
* its cycles are then tank periods from the end of the pulse.
tran $&tmax $&tstop 0 $&tmax
let out = v(xdut.lna_out) - v(vss_die)
let rest = out[0]
let cross_early = 0
let cross_late = 0
meas tran cross_early when out=rest cross=5 from=155p
meas tran cross_late when out=rest cross=25 from=155p
meas tran kick_swing pp out from=155p to=$kick_window
let start = 155e-12
let period = $tank_period
if cross_late > cross_early
  let start = cross_early
  let period = (cross_late - cross_early)/10
end
let ring_ghz = 1e-9/period
echo "ring_ghz = $&ring_ghz"
let to1 = start + period
let from10 = start + 9*period
let to10 = start + 10*period
meas tran swing_first pp out from=$&start to=$&to1
meas tran swing_tenth pp out from=$&from10 to=$&to10
echo "kick_swing_v = $&kick_swing"
echo "ring_swing_first_v = $&swing_first"
echo "ring_swing_tenth_v = $&swing_tenth"

* The 50 fC kick swings lna_out by tens of millivolts, so a swing under 1 mV means that it missed
* the node, and the figure is then set to fail. A ring under 1% of the kick's swing at its first
* cycle has died, and its tenth cycle is taken against the kick's swing instead.
let kick_decay = swing_tenth/swing_first
if swing_first < 0.01*kick_swing
  let kick_decay = swing_tenth/kick_swing
end
if kick_swing < 1e-3
  let kick_decay = 1
end
echo "kick_decay = $&kick_decay"
.endc

.end
