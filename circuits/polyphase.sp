.subckt polyphase a b c d oa ob oc od vss
* Poles at 1.5, 1 and 0.66 times the 173.91 MHz IF. Every rsil segment and cmim unit is its own
* instance, as drawn, because each segment's contact heads count in simulation but not in LVS.
* One 23.42 um segment is 333.3 ohm at tt, heads included; two 12.37 um units make 463 fF.

* STAGE 1, 4 segments, 1333 ohm, 258 MHz
xr1a1 a r1a1 vss rsil w=0.5u l=23.42u
xr1a2 r1a1 r1a2 vss rsil w=0.5u l=23.42u
xr1a3 r1a2 r1a3 vss rsil w=0.5u l=23.42u
xr1a4 r1a3 s1a vss rsil w=0.5u l=23.42u
xr1b1 b r1b1 vss rsil w=0.5u l=23.42u
xr1b2 r1b1 r1b2 vss rsil w=0.5u l=23.42u
xr1b3 r1b2 r1b3 vss rsil w=0.5u l=23.42u
xr1b4 r1b3 s1b vss rsil w=0.5u l=23.42u
xr1c1 c r1c1 vss rsil w=0.5u l=23.42u
xr1c2 r1c1 r1c2 vss rsil w=0.5u l=23.42u
xr1c3 r1c2 r1c3 vss rsil w=0.5u l=23.42u
xr1c4 r1c3 s1c vss rsil w=0.5u l=23.42u
xr1d1 d r1d1 vss rsil w=0.5u l=23.42u
xr1d2 r1d1 r1d2 vss rsil w=0.5u l=23.42u
xr1d3 r1d2 r1d3 vss rsil w=0.5u l=23.42u
xr1d4 r1d3 s1d vss rsil w=0.5u l=23.42u
xc1a1 a s1b cap_cmim w=12.37u l=12.37u
xc1a2 a s1b cap_cmim w=12.37u l=12.37u
xc1b1 b s1c cap_cmim w=12.37u l=12.37u
xc1b2 b s1c cap_cmim w=12.37u l=12.37u
xc1c1 c s1d cap_cmim w=12.37u l=12.37u
xc1c2 c s1d cap_cmim w=12.37u l=12.37u
xc1d1 d s1a cap_cmim w=12.37u l=12.37u
xc1d2 d s1a cap_cmim w=12.37u l=12.37u

* STAGE 2, 6 segments, 2000 ohm, 172 MHz
xr2a1 s1a r2a1 vss rsil w=0.5u l=23.42u
xr2a2 r2a1 r2a2 vss rsil w=0.5u l=23.42u
xr2a3 r2a2 r2a3 vss rsil w=0.5u l=23.42u
xr2a4 r2a3 r2a4 vss rsil w=0.5u l=23.42u
xr2a5 r2a4 r2a5 vss rsil w=0.5u l=23.42u
xr2a6 r2a5 s2a vss rsil w=0.5u l=23.42u
xr2b1 s1b r2b1 vss rsil w=0.5u l=23.42u
xr2b2 r2b1 r2b2 vss rsil w=0.5u l=23.42u
xr2b3 r2b2 r2b3 vss rsil w=0.5u l=23.42u
xr2b4 r2b3 r2b4 vss rsil w=0.5u l=23.42u
xr2b5 r2b4 r2b5 vss rsil w=0.5u l=23.42u
xr2b6 r2b5 s2b vss rsil w=0.5u l=23.42u
xr2c1 s1c r2c1 vss rsil w=0.5u l=23.42u
xr2c2 r2c1 r2c2 vss rsil w=0.5u l=23.42u
xr2c3 r2c2 r2c3 vss rsil w=0.5u l=23.42u
xr2c4 r2c3 r2c4 vss rsil w=0.5u l=23.42u
xr2c5 r2c4 r2c5 vss rsil w=0.5u l=23.42u
xr2c6 r2c5 s2c vss rsil w=0.5u l=23.42u
xr2d1 s1d r2d1 vss rsil w=0.5u l=23.42u
xr2d2 r2d1 r2d2 vss rsil w=0.5u l=23.42u
xr2d3 r2d2 r2d3 vss rsil w=0.5u l=23.42u
xr2d4 r2d3 r2d4 vss rsil w=0.5u l=23.42u
xr2d5 r2d4 r2d5 vss rsil w=0.5u l=23.42u
xr2d6 r2d5 s2d vss rsil w=0.5u l=23.42u
xc2a1 s1a s2b cap_cmim w=12.37u l=12.37u
xc2a2 s1a s2b cap_cmim w=12.37u l=12.37u
xc2b1 s1b s2c cap_cmim w=12.37u l=12.37u
xc2b2 s1b s2c cap_cmim w=12.37u l=12.37u
xc2c1 s1c s2d cap_cmim w=12.37u l=12.37u
xc2c2 s1c s2d cap_cmim w=12.37u l=12.37u
xc2d1 s1d s2a cap_cmim w=12.37u l=12.37u
xc2d2 s1d s2a cap_cmim w=12.37u l=12.37u

* STAGE 3, 9 segments, 3000 ohm, 114 MHz
xr3a1 s2a r3a1 vss rsil w=0.5u l=23.42u
xr3a2 r3a1 r3a2 vss rsil w=0.5u l=23.42u
xr3a3 r3a2 r3a3 vss rsil w=0.5u l=23.42u
xr3a4 r3a3 r3a4 vss rsil w=0.5u l=23.42u
xr3a5 r3a4 r3a5 vss rsil w=0.5u l=23.42u
xr3a6 r3a5 r3a6 vss rsil w=0.5u l=23.42u
xr3a7 r3a6 r3a7 vss rsil w=0.5u l=23.42u
xr3a8 r3a7 r3a8 vss rsil w=0.5u l=23.42u
xr3a9 r3a8 oa vss rsil w=0.5u l=23.42u
xr3b1 s2b r3b1 vss rsil w=0.5u l=23.42u
xr3b2 r3b1 r3b2 vss rsil w=0.5u l=23.42u
xr3b3 r3b2 r3b3 vss rsil w=0.5u l=23.42u
xr3b4 r3b3 r3b4 vss rsil w=0.5u l=23.42u
xr3b5 r3b4 r3b5 vss rsil w=0.5u l=23.42u
xr3b6 r3b5 r3b6 vss rsil w=0.5u l=23.42u
xr3b7 r3b6 r3b7 vss rsil w=0.5u l=23.42u
xr3b8 r3b7 r3b8 vss rsil w=0.5u l=23.42u
xr3b9 r3b8 ob vss rsil w=0.5u l=23.42u
xr3c1 s2c r3c1 vss rsil w=0.5u l=23.42u
xr3c2 r3c1 r3c2 vss rsil w=0.5u l=23.42u
xr3c3 r3c2 r3c3 vss rsil w=0.5u l=23.42u
xr3c4 r3c3 r3c4 vss rsil w=0.5u l=23.42u
xr3c5 r3c4 r3c5 vss rsil w=0.5u l=23.42u
xr3c6 r3c5 r3c6 vss rsil w=0.5u l=23.42u
xr3c7 r3c6 r3c7 vss rsil w=0.5u l=23.42u
xr3c8 r3c7 r3c8 vss rsil w=0.5u l=23.42u
xr3c9 r3c8 oc vss rsil w=0.5u l=23.42u
xr3d1 s2d r3d1 vss rsil w=0.5u l=23.42u
xr3d2 r3d1 r3d2 vss rsil w=0.5u l=23.42u
xr3d3 r3d2 r3d3 vss rsil w=0.5u l=23.42u
xr3d4 r3d3 r3d4 vss rsil w=0.5u l=23.42u
xr3d5 r3d4 r3d5 vss rsil w=0.5u l=23.42u
xr3d6 r3d5 r3d6 vss rsil w=0.5u l=23.42u
xr3d7 r3d6 r3d7 vss rsil w=0.5u l=23.42u
xr3d8 r3d7 r3d8 vss rsil w=0.5u l=23.42u
xr3d9 r3d8 od vss rsil w=0.5u l=23.42u
xc3a1 s2a ob cap_cmim w=12.37u l=12.37u
xc3a2 s2a ob cap_cmim w=12.37u l=12.37u
xc3b1 s2b oc cap_cmim w=12.37u l=12.37u
xc3b2 s2b oc cap_cmim w=12.37u l=12.37u
xc3c1 s2c od cap_cmim w=12.37u l=12.37u
xc3c2 s2c od cap_cmim w=12.37u l=12.37u
xc3d1 s2d oa cap_cmim w=12.37u l=12.37u
xc3d2 s2d oa cap_cmim w=12.37u l=12.37u
.ends polyphase
