.subckt dolf VDD VSS INP INN OUTP OUTN VTUNE IBIAS RANGE EN

xbias VDD VSS IBIAS EN PBIAS NBIAS PCAS NCAS ENB dolf_bias
xswitch VDD VSS VTUNE RANGE VGA VGB dolf_range_switch
xres INP INN XP XN SP SN OUTP OUTN VGA VGB VSS dolf_resistors
xopamp VDD VSS SP SN OUTP OUTN CMC PBIAS NBIAS PCAS NCAS ENB dolf_opamp
xcmfb VDD VSS OUTP OUTN INP INN CMC PBIAS ENB dolf_cmfb

* c1 9 pF, bottom plate on vss
xc1p XP VSS sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xc1n XN VSS sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08

* c2 2 pF, bottom plate on the op-amp output
xc2p SP OUTN sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xc2n SN OUTP sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* routes between the cells, estimated; the wiring inside the drawn cells comes from their extraction
cwxp XP VSS 10f $ array to c1
cwxn XN VSS 10f $ array to c1
cwsp SP VSS 10f $ array to op-amp and c2
cwsn SN VSS 10f $ array to op-amp and c2
cwop OUTP VSS 60f $ c2 bottom plate, array, cmfb and the pin
cwon OUTN VSS 60f $ c2 bottom plate, array, cmfb and the pin
cwip INP VSS 15f $ pin to array and cmfb
cwin INN VSS 15f $ pin to array and cmfb
cwga VGA VSS 15f $ range switch to array, on m4
cwgb VGB VSS 15f $ range switch to array, on m4
cwcmc CMC VSS 10f $ cmfb to op-amp
cwpb PBIAS VSS 40f $ bias to op-amp and cmfb
cwnb NBIAS VSS 40f $ bias to op-amp
cwpc PCAS VSS 25f $ bias to op-amp
cwnc NCAS VSS 25f $ bias to op-amp
cwenb ENB VSS 10f $ bias to op-amp and cmfb
.ends
