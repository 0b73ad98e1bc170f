* Test input for merge_fingers.test: four NMOS fingers as Magic writes them, two of them swapped
.subckt cell d g s vss top bottom
X0 d g s vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X2 top bottom cap_cmim l=7u w=7u
X3 d g s vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X4 s g d vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 d g 4.4539e-16
Cw1 d vss 5.3826e-16
.ends cell
