.subckt dolf_bias VDD VSS IBIAS EN PBIAS NBIAS PCAS NCAS ENB

* enable inverter
xinvn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nbias from the ibias pin
* power-down opens the diode's gate connection rather than its drain, so no switch drop sits between the diode and its mirrors.
xndiode IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nbias unit
xdiodesw IBIAS EN NBIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt, still on at 0.8 V source and ss cold

* pbias master
xpmirror PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 4 units, slews the pbias load in time
xpdiode PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ 4 pbias units

* beta multiplier
xbeta1 NBETA NBETA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ near weak inversion, so the resistor voltage is close to ptat
xbeta2a PBETA NBETA RBETA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ k = 4 as four copies of xbeta1
xbeta2b PBETA NBETA RBETA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbeta2c PBETA NBETA RBETA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbeta2d PBETA NBETA RBETA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbeta3 NBETA PBETA VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ low density keeps the diode drop small at ss cold
xbeta4 PBETA PBETA VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrbeta1 RBETA RBETA1 VSS sky130_fd_pr__res_high_po w=1 l=8 $ two segments, about 6 kohm
xrbeta2 RBETA1 VSS VSS sky130_fd_pr__res_high_po w=1 l=8

* start-up
* the enable switch sits above the long pull-up so that the falling ENB does not couple into KICK.
xkicken KICKEN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkickpu KICK VSS KICKEN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, a fraction of a microampere
xkicksense KICK NBETA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the pull-up at ss cold
xkickoff KICK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkick PBETA KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ncas, cascode replica over a resistor drop
xncsource NCAS PBETA VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ copy of xbeta4
xncreplica NCAS NCAS NCTAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ncas cascode
xrnc1 NCTAIL NC1 VSS sky130_fd_pr__res_high_po w=1 l=8 $ 5.5 times the beta resistor, about 0.3 V at tt
xrnc2 NC1 NC2 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc3 NC2 NC3 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc4 NC3 NC4 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc5 NC4 NC5 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc6 NC5 NC6 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc7 NC6 NC7 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc8 NC7 NC8 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc9 NC8 NC9 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc10 NC9 NC10 VSS sky130_fd_pr__res_high_po w=1 l=8
xrnc11 NC10 VSS VSS sky130_fd_pr__res_high_po w=1 l=8

* pcas, cascode replica under a resistor drop
xrpc1 VDD PC1 VSS sky130_fd_pr__res_high_po w=1 l=8 $ 6 times the beta resistor, for margin at ss cold
xrpc2 PC1 PC2 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc3 PC2 PC3 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc4 PC3 PC4 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc5 PC4 PC5 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc6 PC5 PC6 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc7 PC6 PC7 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc8 PC7 PC8 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc9 PC8 PC9 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc10 PC9 PC10 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc11 PC10 PC11 VSS sky130_fd_pr__res_high_po w=1 l=8
xrpc12 PC11 PCTAIL VSS sky130_fd_pr__res_high_po w=1 l=8
xpcreplica PCAS PCAS PCTAIL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the pcas cascode
xpcsink PCAS NBETA VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xbeta1, saturated down to 0.2 V at ss cold

* power-down clamps
xnboff NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncoff NCAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbetaoff NBETA ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpboff PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcoff PCAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbetaoff PBETA EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
xdecnb NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF
xdecnc NCAS VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, cascode gates set no current
xdecpb PBIAS VDD sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, on vdd so the pmos gates follow the supply
xdecpc PCAS VDD sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF
.ends
