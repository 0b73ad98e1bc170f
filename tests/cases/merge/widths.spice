* Test input for merge_fingers.test: parallel fingers of two widths
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos w=1u l=1u ad=0.19p as=0.19p pd=1.38u ps=1.38u
X1 d g s vss sg13_lv_nmos w=2u l=1u ad=0.38p as=0.38p pd=2.38u ps=2.38u
.ends cell
