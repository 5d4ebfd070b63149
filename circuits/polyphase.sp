.subckt polyphase a b c d oa ob oc od vss
* Poles at 1.5, 1 and 0.66 times the 173.91 MHz IF, with one 460 fF capacitor unit in every stage.
* rsil at w=0.5u measured 13.46 ohm/um plus 18 ohm of heads at tt.

* STAGE 1, 1333 ohm, 260 MHz
xr1a a s1a vss rsil w=0.5u l=97.7u
xr1b b s1b vss rsil w=0.5u l=97.7u
xr1c c s1c vss rsil w=0.5u l=97.7u
xr1d d s1d vss rsil w=0.5u l=97.7u
xc1a a s1b cap_cmim w=17.5u l=17.5u
xc1b b s1c cap_cmim w=17.5u l=17.5u
xc1c c s1d cap_cmim w=17.5u l=17.5u
xc1d d s1a cap_cmim w=17.5u l=17.5u

* STAGE 2, 2000 ohm, 173 MHz
xr2a s1a s2a vss rsil w=0.5u l=147.2u
xr2b s1b s2b vss rsil w=0.5u l=147.2u
xr2c s1c s2c vss rsil w=0.5u l=147.2u
xr2d s1d s2d vss rsil w=0.5u l=147.2u
xc2a s1a s2b cap_cmim w=17.5u l=17.5u
xc2b s1b s2c cap_cmim w=17.5u l=17.5u
xc2c s1c s2d cap_cmim w=17.5u l=17.5u
xc2d s1d s2a cap_cmim w=17.5u l=17.5u

* STAGE 3, 3030 ohm, 114 MHz
xr3a s2a oa vss rsil w=0.5u l=223.8u
xr3b s2b ob vss rsil w=0.5u l=223.8u
xr3c s2c oc vss rsil w=0.5u l=223.8u
xr3d s2d od vss rsil w=0.5u l=223.8u
xc3a s2a ob cap_cmim w=17.5u l=17.5u
xc3b s2b oc cap_cmim w=17.5u l=17.5u
xc3c s2c od cap_cmim w=17.5u l=17.5u
xc3d s2d oa cap_cmim w=17.5u l=17.5u
.ends polyphase
