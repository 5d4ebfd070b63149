* Input of the next mixer, as one IF port sees it.

.subckt if_load p n vss
* switch gates of the next mixer
xmp vss p vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=5.7p ps=34.7u pd=26.5u
xmn vss n vss vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=5.7p ps=34.7u pd=26.5u

* differential input resistance
xr1 p n vss rppd w=1u l=77.6u
.ends if_load
