.subckt dolf_resistors INP INN XP XN SP SN OUTP OUTN VGA VGB VSS

* p half, r2 ends on the opposite output
xr1pa INP VGA XP VSS sky130_fd_pr__nfet_01v8_lvt w=12.025 l=8 nf=5 ad=3.487 as=3.487 pd=26.95 ps=26.95 $ w/l 1.5 at l 8 reaches 4.5 mhz at ss hot plus 5 percent
xr1pb INP VGB XP VSS sky130_fd_pr__nfet_01v8_lvt w=7.215 l=8 nf=3 ad=2.092 as=2.092 pd=16.17 ps=16.17 $ three of the five unit fingers
xr2pa XP VGA OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=12.025 l=8 nf=5 ad=3.487 as=3.487 pd=26.95 ps=26.95
xr2pb XP VGB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=7.215 l=8 nf=3 ad=2.092 as=2.092 pd=16.17 ps=16.17
xr3pa XP VGA SP VSS sky130_fd_pr__nfet_01v8_lvt w=12.025 l=8 nf=5 ad=3.487 as=3.487 pd=26.95 ps=26.95
xr3pb XP VGB SP VSS sky130_fd_pr__nfet_01v8_lvt w=7.215 l=8 nf=3 ad=2.092 as=2.092 pd=16.17 ps=16.17

* n half
xr1na INN VGA XN VSS sky130_fd_pr__nfet_01v8_lvt w=12.025 l=8 nf=5 ad=3.487 as=3.487 pd=26.95 ps=26.95
xr1nb INN VGB XN VSS sky130_fd_pr__nfet_01v8_lvt w=7.215 l=8 nf=3 ad=2.092 as=2.092 pd=16.17 ps=16.17
xr2na XN VGA OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=12.025 l=8 nf=5 ad=3.487 as=3.487 pd=26.95 ps=26.95
xr2nb XN VGB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=7.215 l=8 nf=3 ad=2.092 as=2.092 pd=16.17 ps=16.17
xr3na XN VGA SN VSS sky130_fd_pr__nfet_01v8_lvt w=12.025 l=8 nf=5 ad=3.487 as=3.487 pd=26.95 ps=26.95
xr3nb XN VGB SN VSS sky130_fd_pr__nfet_01v8_lvt w=7.215 l=8 nf=3 ad=2.092 as=2.092 pd=16.17 ps=16.17

* array end dummies
xdum1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.405 l=8 nf=1 ad=0.6975 as=0.6975 pd=5.39 ps=5.39
xdum2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.405 l=8 nf=1 ad=0.6975 as=0.6975 pd=5.39 ps=5.39
.ends
