.subckt lna vdd vss pad src tank out ib

* INPUT
* DC block, 5 pF (23 ohm at 1.39 GHz, absorbed in Lg)
xcblock pad gate cap_cmim w=57.7u l=57.7u
* 40 kohm gate feed, adds under 0.05 dB of noise
xrbias gate ib vss rppd w=0.5u l=77.6u
* bias diode, 3.7 uA/um, V_GS 0.44 V at tt
xmbias ib ib vss vss sg13_lv_nmos w=13.6u l=0.13u ng=1 as=4.62p ad=4.62p ps=27.9u pd=27.9u

* CASCODE
* Cgg of 1.4 pF behind the DC block, with pad and ESD, leaves about 1.0 pF in the input loop (Q 2.3).
* The mirror is 1:74 in width and 1:80 in current, because xmin sits at 0.2 V more V_DS than xmbias.
xmin mid gate src vss sg13_lv_nmos w=1000u l=0.13u ng=80 as=193.75p ad=190p ps=1056u pd=1030.4u ; gm/ID 17, 4 uA/um, fT 7.6 GHz, V_GS 0.44 V at tt (gm/ID 19, V_GS 0.53 V at ss -20 C)
xmcas out vdd mid vss sg13_lv_nmos w=750u l=0.13u ng=60 as=146.25p ad=142.5p ps=798.4u pd=772.8u ; gm/ID 16, 5.3 uA/um, V_GS 0.48 V at tt (0.56 V at ss -20 C), leaves 0.5 V on xmin

* LOAD
* The drain is the out port and the de-Q resistor is in series with Lload, so the load is a low-Q
* R + L branch that resonates above 2 GHz and cancels the input loop's fall from L2 to L1. A resistor
* from the drain to a capacitive out would put its whole noise on out and cannot flatten the gain.
xrdeq tank out vss rppd w=10u l=1.65u ; 50 ohm, 0.2 V at 4 mA, 0.4 mA/um
.ends lna
