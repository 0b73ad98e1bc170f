* Test input for merge_fingers.test: parallel fingers of two lengths
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X1 d g s vss sg13_lv_nmos w=1u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X2 s g d vss sg13_lv_nmos w=1u l=1e-6 ad=0.19p as=0.19p pd=1.38u ps=1.38u
.ends cell
