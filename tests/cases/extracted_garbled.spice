.subckt cell A B
Cw0 A B 1.5x
.ends
