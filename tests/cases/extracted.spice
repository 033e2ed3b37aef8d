* a flat cell as signoff extract writes it, with a second subcircuit that must not count
.subckt other A B
Cw0 A B 1e-12
.ends other
.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=0.69745 pd=5.39 as=0.34872 ps=2.695
+ w=2.405 l=8
Cw0 A B 1.5e-16
Cw1 A VSS 2f
Cw2 G VSS
+ 0.25p
Cw3 B A 50a
.ends
