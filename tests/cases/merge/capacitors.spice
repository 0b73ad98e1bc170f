* Test input for merge_fingers.test: parallel capacitors in both orders and in several notations
.subckt cell a b c
C0 a b 1f
C1 b a 2e-15
C2 a c 0.5fF
C3 A B 0.25f $ a floating comment
C4 c a 1.5e-3p
C5 b c 4.7622e-16
R0 b c 100
.ends cell
