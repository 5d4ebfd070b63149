.subckt lna vdd vss pad src tank out ib pd

* INPUT
* DC block, 7.5 pF (15 ohm at 1.39 GHz, absorbed in Lg), in two units because the kit allows
* 5625 um2 a MIM. The drawn gate line and the units' bottom plates hold 0.1 pF to vss, which with
* 10 pF left the drawn LNA alone at -8.4 dB of S11 at 1575 MHz; 7.5 pF gives -9.2 dB there and costs
* the schematic's widened match 0.8 dB. Its reactance moves by 10% with the cap corner, which moves
* the match centre by under 1%.
xcblock1 pad gate cap_cmim w=50u l=50u
xcblock2 pad gate cap_cmim w=50u l=50u
* 40 kohm gate feed, adds under 0.05 dB of noise
xrbias gate ib vss rppd w=0.5u l=77.6u

* BIAS DIODE AND SHUNTS
* The input device sees V_DS = vdd - V_GS(cascode) and the diode V_DS = V_GS, so through DIBL the
* mirror ratio falls at 1.08 V and rises at 1.32 V. xmshunt takes a supply- and process-dependent
* share of ib away from the diode to even that out. Its gate sits at 0.52 vdd at tt, near the
* device's zero-temperature-coefficient point, so it follows the supply and V_th but hardly the
* temperature. The divider hangs from casc, so it carries nothing in power-down, and the bias block
* clamps ib to vss there.
*
* ib rises 1.42 times from wcs to bcs passives at ss, 1.08 V, 85 C, steeper than 1/R, so a shunt of
* the reference's own resistor types would only take a fixed share of it. Both shunts lean on rhigh
* instead, which moves twice as far with the corner. With the divider's lower leg in rppd the shunt
* gate rises 80 mV with bcs passives, and xrtrack's V_GS/R grows with bcs passives and at 85 C,
* where the reference is highest. The diode then carries 17 to 18 uA at tt, at both slow corners and
* at that crossing, and 10 uA at ff 1.32 V -20 C.
*
* The diode carries under a third of ib, so an error in ib reaches the cascode current about three
* times larger. Over 10 mismatch samples at the crossing the cascode current spreads by 0.36 mA
* (sigma), against 0.29 mA with the supply shunt alone.
xmbias ib ib vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 as=1.87p ad=1.87p ps=11.68u pd=11.68u ; 17 uA of 57 at tt, sets 4.54 mA in the cascode
xmshunt ib shunt_gate vss vss sg13_lv_nmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; 17 uA at tt, 8 at ss 1.08 V 85 C, 13 there with bcs passives, 36 at ff 1.32 V -20 C
xrshunt_top casc shunt_gate vss rhigh w=0.5u l=96u ; 2 uA from casc at tt
* the lower leg in six drawn segments of 110 um
xrshunt_bot1 shunt_gate shunt_1 vss rppd w=0.5u l=110u ; six together equal the upper leg at tt
xrshunt_bot2 shunt_1 shunt_2 vss rppd w=0.5u l=110u
xrshunt_bot3 shunt_2 shunt_3 vss rppd w=0.5u l=110u
xrshunt_bot4 shunt_3 shunt_4 vss rppd w=0.5u l=110u
xrshunt_bot5 shunt_4 shunt_5 vss rppd w=0.5u l=110u
xrshunt_bot6 shunt_5 vss vss rppd w=0.5u l=110u
xrtrack ib vss vss rhigh w=1u l=13u ; 23 uA at tt, 22 at ss 1.08 V 85 C, 37 there with bcs passives

* CASCODE
* The input loop holds about 1.27 pF with pad and ESD (input Q 1.8 from the reactance slope).
* The cascode carries 3.9 to 4.2 mA at the slow corners and at ss 1.08 V 85 C with bcs passives, and
* 3.5 to 4.8 mA at ff 1.32 V, against 4.54 mA at tt. ff 1.32 V 85 C keeps the least cascode margin.
xmin mid gate src vss sg13_lv_nmos w=1000u l=0.13u ng=80 as=193.75p ad=190p ps=1056u pd=1030.4u ; gm/ID 16.5, 4.6 uA/um, fT 8.4 GHz, V_GS 0.45 V at tt (gm/ID 21, V_GS 0.52 V at ss -20 C)
xmcas out casc mid vss sg13_lv_nmos w=750u l=0.13u ng=60 as=146.25p ad=142.5p ps=798.4u pd=772.8u ; gm/ID 15.5, 6.1 uA/um, V_GS 0.49 V at tt (0.53 V at ss -20 C), leaves 0.5 V on xmin

* CASCODE GATE
* An inverter from pd holds casc at vdd and pulls it to vss in power-down, so that the stack then
* holds two off devices. The pull-up is wide because its resistance sits in the cascode's gate at
* RF: a 100 um pull-up took S11 at tt from -11.3 to -7.9 dB.
xmcas_up casc pd vdd vdd sg13_lv_pmos w=300u l=0.13u ng=12 as=59.5p ad=51p ps=354.8u pd=304.1u ; 3 nA off at tt, 0.3 uA at ff 1.32 V 85 C
xmcas_down casc pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcas_dec vss casc vss vss sg13_hv_nmos w=100u l=3u ng=1 m=15 as=19p ad=19p ps=0.38u pd=0.38u ; 19 pF

* LOAD
* The drain is the out port and the de-Q resistor is in series with Lload, so the load is a low-Q
* R + L branch that resonates above 2 GHz and cancels the input loop's fall from L2 to L1. A resistor
* from the drain to a capacitive out would put its whole noise on out and cannot flatten the gain.
xrdeq tank out vss rppd w=10u l=1.5u ; 46 ohm, 0.21 V at 4.6 mA, 0.46 mA/um

* SUPPLY DECOUPLING
* 100 pF of thick-oxide MOS in 300 um2 units of one finger each, written with m, because a
* many-finger instance carries about 35 ohm in series in the model. The model gives a 100 um finger
* more series resistance than the old 10 um units (6 ohm for the cascode gate's 15 units against
* 0.4 ohm for 89 of 50 um2), which the supply loop takes as damping. Against the supply and ground
* bonds the decoupling resonates near 420 MHz with 3.5 ohm of characteristic impedance, so four
* fifths of it sit behind 3.5 ohm of rsil to damp it.
xmdec vss vdd vss vss sg13_hv_nmos w=100u l=3u ng=1 m=15 as=19p ad=19p ps=0.38u pd=0.38u ; 19 pF
xrdamp vdd damp vss rsil w=20u l=10u ; 3.5 ohm
xmdamp vss damp vss vss sg13_hv_nmos w=100u l=3u ng=1 m=60 as=19p ad=19p ps=0.38u pd=0.38u ; 76 pF
.ends lna
