* Test input for merge_fingers.test: fingers that share drain and source but not their gate
.subckt cell d ga gb s vss
X0 d ga s vss sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X1 d gb s vss sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
.ends cell
