.subckt if_load p n vss
* switch gates of the next mixer
xmp vss p vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u
xmn vss n vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.1u pd=21.5u

* differential input resistance
xr1 p n vss rppd w=1u l=77.6u
.ends if_load
