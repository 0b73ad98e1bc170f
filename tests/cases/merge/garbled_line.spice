* Test input for merge_fingers.test: a line that is neither comment, command nor element
.subckt cell a b
C0 a b 1f
= a b 2f
.ends cell
