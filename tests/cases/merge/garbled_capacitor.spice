* Test input for merge_fingers.test: a capacitor whose value is a unit alone
.subckt cell a b
C0 a b fF
.ends cell
