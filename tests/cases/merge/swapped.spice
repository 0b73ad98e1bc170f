* Test input for merge_fingers.test: two PMOS fingers, the second swapped, with unequal junction sizes
.subckt cell d g s vdd
X0 d g s vdd sg13_lv_pmos w=2u l=0.5u ad=1p as=2p pd=10u ps=20u
X1 s g d vdd sg13_lv_pmos w=2u l=0.5u ad=3p as=7p pd=30u ps=70u
.ends cell
