* Test input for merge_fingers.test: a shorted dummy, and a device whose drain alone differs
.subckt cell d vss
X0 vss vss vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.19p pd=2.68u ps=1.38u
X1 d vss vss vss sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X2 VSS vss Vss vss sg13_lv_nmos w=1u l=1u ad=0.19p as=0.34p pd=1.38u ps=2.68u
.ends cell
