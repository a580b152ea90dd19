.subckt broken a b
XM1 a
.ends broken
