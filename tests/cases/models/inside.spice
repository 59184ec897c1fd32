* a subcircuit that holds another
.subckt outer a b
.subckt inner c d
R1 c d 1k
.ends inner
X1 a b inner
.ends outer
