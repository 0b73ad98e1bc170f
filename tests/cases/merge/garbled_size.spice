* Test input for merge_fingers.test: a MOS length given as an expression
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos w=1u l={lf} ad=0.19p as=0.19p pd=1.38u ps=1.38u
.ends cell
