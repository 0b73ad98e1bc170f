* Test input for merge_fingers.test: a header and a device written over continuation lines
.subckt cell vss s
+ g d
X0 d g s vss
* a comment between the continuation lines
+ sg13_lv_pmos w=2u l=0.5u
+ ad=1p as=1p pd=4u ps=4u
X1 d g s vss sg13_lv_pmos w=2u l=0.5u ad=1p as=1p pd=4u ps=4u
.ends cell
