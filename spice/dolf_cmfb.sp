.subckt dolf_cmfb VDD VSS OUTP OUTN INP INN CMC PBIAS ENB

* fast path, diode-loaded dda
xtail1 TA PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 30 uA, three pbias units
xtail2 TB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 30 uA, three pbias units
xsense1 CMC OUTP TA TA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ lvt for 0.6 V inputs at ss cold
xref1 DUMP INP TA TA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xsense2 CMC OUTN TB TB sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xref2 DUMP INN TB TB sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xdiode CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ two units, so cmc sits near nbias
xload DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* slow path, an integrating dda that trims the diode current until the output common mode equals the input's
xstail1 SA PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, a quarter of a pbias unit, slows the trim loop for the common-mode phase margin
xstail2 SB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xssense1 MIRROR OUTP SA SA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ w/l 2 lifts sa, so the pairs stay saturated at ff hot; 32 um2 for the offset
xsref1 TRIM INP SA SA sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xssense2 MIRROR OUTN SB SB sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsref2 TRIM INN SB SB sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmirror MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ w/l 8 keeps mirror near 0.5 to 0.65 V
xmirout TRIM MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xsteal CMC TRIM VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w/l 8 puts trim within 0.1 V of the input common mode, where power-down presets it

* integrator capacitor in two halves
* In power-down each half is preset to one output, and the outputs float at the two input pins, so joining the halves
* at enable starts trim at the input common mode whatever the differential input.
xcinta TRIM VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF each keeps the integrator zero a decade under the 10 MHz crossover
xcintb TRIMB VSS sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xjoin TRIM EN TRIMB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpreseta TRIM ENB OUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpresetb TRIMB ENB OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.52 ps=2.52
.ends
