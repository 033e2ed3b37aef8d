.subckt dolf_opamp VDD VSS INP INN OUTP OUTN CMC PBIAS NBIAS PCAS NCAS ENB

* tail and input pair
xtail tail PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=1 nf=45 ad=104.4 as=104.4 pd=746.1 ps=746.1 $ 45 units, 450 uA
xinp foldp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=588 l=0.35 nf=84 ad=170.52 as=170.52 pd=1224.72 ps=1224.72 $ 0.13 uA per square, gm near 3 mS
xinn foldn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=588 l=0.35 nf=84 ad=170.52 as=170.52 pd=1224.72 ps=1224.72 $ 0.13 uA per square, gm near 3 mS

* common-mode clamp
* These hand the tail current to both folding nodes when the input common mode nears NBIAS.
* Without them the outputs can rest at VDD with the pair starved, which ss at -40 C finds as a dc solution.
xclampp foldp NBIAS tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64 $ a tenth of the pair, below 2% of the tail at 0.65 V input
xclampn foldn NBIAS tail tail sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=8 ad=16.24 as=16.24 pd=116.64 ps=116.64 $ a tenth of the pair, below 2% of the tail at 0.65 V input

* folding sinks
xsinkp foldp NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=92 l=2 nf=23 ad=26.68 as=26.68 pd=197.3 ps=197.3 $ 23 units, l = 2 um for flicker noise
xsinkn foldn NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=92 l=2 nf=23 ad=26.68 as=26.68 pd=197.3 ps=197.3 $ 23 units, l = 2 um for flicker noise
xcmcp foldp CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 5 units on the common-mode control
xcmcn foldn CMC VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 5 units on the common-mode control

* cascode branch
* The branch runs at 50 uA and the tail at 450 uA because the folding sinks set the noise floor.
xncasp firstp NCAS foldp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 50 uA at unit density
xncasn firstn NCAS foldn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 50 uA at unit density
xpcasp firstp PCAS topp VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 50 uA at unit density
xpcasn firstn PCAS topn VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 50 uA at unit density
xtopp topp PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 5 units
xtopn topn PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=5 ad=11.6 as=11.6 pd=82.9 ps=82.9 $ 5 units

* class-a outputs
xdrvp OUTP firstp VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ gm near 4 mS at 250 uA
xdrvn OUTN firstn VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.3 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96 $ gm near 4 mS at 250 uA
xloadp OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=25 ad=58 as=58 pd=414.5 ps=414.5 $ 25 units
xloadn OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=1 nf=25 ad=58 as=58 pd=414.5 ps=414.5 $ 25 units

* power-down
* the drivers are held off so that the outputs float at the input common mode and the input pins draw no current
xoffp firstp ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffn firstn ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* miller compensation
xrzp firstp zerop VSS sky130_fd_pr__res_high_po w=1.41 l=3 $ 970 Ohm, puts the zero near 80 MHz under the output pole
xrzn firstn zeron VSS sky130_fd_pr__res_high_po w=1.41 l=3 $ 970 Ohm, puts the zero near 80 MHz under the output pole
xccp zerop OUTP sky130_fd_pr__cap_mim_m3_1 w=37 l=37 $ 2.74 pF for 100 MHz at tt
xccn zeron OUTN sky130_fd_pr__cap_mim_m3_1 w=37 l=37 $ 2.74 pF for 100 MHz at tt

.ends dolf_opamp
