.subckt lna vdd vss pad src tank out ib pd

* INPUT
* DC block, 10 pF (11 ohm at 1.39 GHz, absorbed in Lg). Its reactance moves by 10% with the cap
* corner and shifts the match centre with it, so it is kept near a tenth of the 105 ohm loop reactance.
xcblock pad gate cap_cmim w=82u l=82u
* 40 kohm gate feed, adds under 0.05 dB of noise
xrbias gate ib vss rppd w=0.5u l=77.6u
* bias diode, 4.3 uA/um, V_GS 0.45 V at tt
xmbias ib ib vss vss sg13_lv_nmos w=13.2u l=0.13u ng=1 as=4.49p ad=4.49p ps=27.1u pd=27.1u

* CASCODE
* Cgg of 1.4 pF behind the DC block, with pad and ESD, leaves about 1.1 pF in the input loop (Q 2.1).
* The mirror is 1:76 in width and 1:81 in current at tt, because xmin sits at 0.2 V more V_DS than
* xmbias. The current ratio falls to 1:64 at ss, 1.08 V and rises to 1:101 at ff, 1.32 V, so the
* hot fast corners set the cascode headroom and the cold slow ones the match.
xmin mid gate src vss sg13_lv_nmos w=1000u l=0.13u ng=80 as=193.75p ad=190p ps=1056u pd=1030.4u ; gm/ID 16.5, 4.6 uA/um, fT 8.4 GHz, V_GS 0.45 V at tt (gm/ID 21, V_GS 0.52 V at ss -20 C)
xmcas out vdd mid vss sg13_lv_nmos w=750u l=0.13u ng=60 as=146.25p ad=142.5p ps=798.4u pd=772.8u ; gm/ID 15.5, 6.1 uA/um, V_GS 0.49 V at tt (0.53 V at ss -20 C), leaves 0.5 V on xmin

* LOAD
* The drain is the out port and the de-Q resistor is in series with Lload, so the load is a low-Q
* R + L branch that resonates above 2 GHz and cancels the input loop's fall from L2 to L1. A resistor
* from the drain to a capacitive out would put its whole noise on out and cannot flatten the gain.
xrdeq tank out vss rppd w=10u l=1.5u ; 46 ohm, 0.21 V at 4.6 mA, 0.46 mA/um
.ends lna
