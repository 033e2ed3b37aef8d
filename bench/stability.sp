dolf stability: differential and common-mode loop phase margin by Tian probes at the four tuning extremes
.param top=0 high=0
.param vtune={1.1 + top*(vdd - 1.1)}

* the top cell with the op-amp outputs cut for the probes, wired as spice/dolf.sp
.subckt dolf_cut VDD VSS INP INN OUTP OUTN DRIVEP DRIVEN VTUNE IBIAS RANGE EN

xbias VDD VSS IBIAS EN PBIAS NBIAS PCAS NCAS ENB dolf_bias
xswitch VDD VSS VTUNE RANGE VGA VGB dolf_range_switch
xres INP INN XP XN SP SN OUTP OUTN VGA VGB VSS dolf_resistors
xopamp VDD VSS SP SN DRIVEP DRIVEN CMC PBIAS NBIAS PCAS NCAS ENB dolf_opamp
xcmfb VDD VSS OUTP OUTN INP INN CMC PBIAS ENB dolf_cmfb

* c1 9 pF, bottom plate on vss
xc1p XP VSS sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08
xc1n XN VSS sky130_fd_pr__cap_mim_m3_1 w=67.08 l=67.08

* c2 2 pF, bottom plate on the op-amp output
xc2p SP OUTN sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xc2n SN OUTP sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* estimated wire loads
cwxp XP VSS 40f
cwxn XN VSS 40f
cwsp SP VSS 15f
cwsn SN VSS 15f
cwop OUTP VSS 120f $ c2 bottom plate and the route to the pin
cwon OUTN VSS 120f $ c2 bottom plate and the route to the pin
cwip INP VSS 30f
cwin INN VSS 30f
cwga VGA VSS 60f
cwgb VGB VSS 60f
cwcmc CMC VSS 20f
cwpb PBIAS VSS 80f
cwnb NBIAS VSS 80f
cwpc PCAS VSS 50f
cwnc NCAS VSS 50f
.ends

vsupply vdd 0 {vdd}
vcm cm 0 0.6
vtune tune0 0 {vtune}
rtune tune0 vtune 10k
vrange range 0 {high*vdd}

* differential probe, voltage injection
xmrefdv mrefdv mrefdv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmoutdv ibiasdv mrefdv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
irefdv mrefdv 0 10u
xdv vdd 0 inpdv inndv outpdv outndv drivepdv drivendv vtune ibiasdv range vdd dolf_cut
rinpdv inpdv cm 100
rinndv inndv cm 100
xloadpdv outpdv 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadndv outndv 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
vprobepdv drivepdv outpdv dc 0 ac 1
vprobendv drivendv outndv dc 0 ac -1
iprobepdv 0 drivepdv dc 0 ac 0
iprobendv 0 drivendv dc 0 ac 0
* differential probe, current injection
xmrefdi mrefdi mrefdi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmoutdi ibiasdi mrefdi vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
irefdi mrefdi 0 10u
xdi vdd 0 inpdi inndi outpdi outndi drivepdi drivendi vtune ibiasdi range vdd dolf_cut
rinpdi inpdi cm 100
rinndi inndi cm 100
xloadpdi outpdi 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadndi outndi 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
vprobepdi drivepdi outpdi dc 0 ac 0
vprobendi drivendi outndi dc 0 ac 0
iprobepdi 0 drivepdi dc 0 ac 1
iprobendi 0 drivendi dc 0 ac -1
* common-mode probe, voltage injection
xmrefcv mrefcv mrefcv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmoutcv ibiascv mrefcv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
irefcv mrefcv 0 10u
xcv vdd 0 inpcv inncv outpcv outncv drivepcv drivencv vtune ibiascv range vdd dolf_cut
rinpcv inpcv cm 100
rinncv inncv cm 100
xloadpcv outpcv 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadncv outncv 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
vprobepcv drivepcv outpcv dc 0 ac 1
vprobencv drivencv outncv dc 0 ac 1
iprobepcv 0 drivepcv dc 0 ac 0
iprobencv 0 drivencv dc 0 ac 0
* common-mode probe, current injection
xmrefci mrefci mrefci vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmoutci ibiasci mrefci vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
irefci mrefci 0 10u
xci vdd 0 inpci innci outpci outnci drivepci drivenci vtune ibiasci range vdd dolf_cut
rinpci inpci cm 100
rinnci innci cm 100
xloadpci outpci 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadnci outnci 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
vprobepci drivepci outpci dc 0 ac 0
vprobenci drivenci outnci dc 0 ac 0
iprobepci 0 drivepci dc 0 ac 1
iprobenci 0 drivenci dc 0 ac 1

.control
alterparam high=0
alterparam top=0
reset
ac dec 20 1 2g
let vdm = (v(drivepdv) - v(drivendv)) / 2
let idm = (i(vprobepdv) - i(vprobendv)) / 2
let vdi = (v(drivepdi) - v(drivendi)) / 2
let idi = (i(vprobepdi) - i(vprobendi)) / 2
let loop = -1 / (1 - 1 / (2 * (idm * vdi - vdm * idi) + vdm + idi))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac dm_cross_low_bottom when gain=1 fall=1
meas ac dm_at_low_bottom find phase at=dm_cross_low_bottom
let dm_pm_low_bottom = 180 - (phase[0] - dm_at_low_bottom)
print dm_pm_low_bottom
let vcm = (v(drivepcv) + v(drivencv)) / 2
let icm = (i(vprobepcv) + i(vprobencv)) / 2
let vci = (v(drivepci) + v(drivenci)) / 2
let ici = (i(vprobepci) + i(vprobenci)) / 2
let loop = -1 / (1 - 1 / (2 * (icm * vci - vcm * ici) + vcm + ici))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac cm_cross_low_bottom when gain=1 fall=1
meas ac cm_at_low_bottom find phase at=cm_cross_low_bottom
let cm_pm_low_bottom = 180 - (phase[0] - cm_at_low_bottom)
print cm_pm_low_bottom
set dm_low_bottom = $&dm_pm_low_bottom
set cm_low_bottom = $&cm_pm_low_bottom
alterparam high=0
alterparam top=1
reset
ac dec 20 1 2g
let vdm = (v(drivepdv) - v(drivendv)) / 2
let idm = (i(vprobepdv) - i(vprobendv)) / 2
let vdi = (v(drivepdi) - v(drivendi)) / 2
let idi = (i(vprobepdi) - i(vprobendi)) / 2
let loop = -1 / (1 - 1 / (2 * (idm * vdi - vdm * idi) + vdm + idi))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac dm_cross_low_top when gain=1 fall=1
meas ac dm_at_low_top find phase at=dm_cross_low_top
let dm_pm_low_top = 180 - (phase[0] - dm_at_low_top)
print dm_pm_low_top
let vcm = (v(drivepcv) + v(drivencv)) / 2
let icm = (i(vprobepcv) + i(vprobencv)) / 2
let vci = (v(drivepci) + v(drivenci)) / 2
let ici = (i(vprobepci) + i(vprobenci)) / 2
let loop = -1 / (1 - 1 / (2 * (icm * vci - vcm * ici) + vcm + ici))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac cm_cross_low_top when gain=1 fall=1
meas ac cm_at_low_top find phase at=cm_cross_low_top
let cm_pm_low_top = 180 - (phase[0] - cm_at_low_top)
print cm_pm_low_top
set dm_low_top = $&dm_pm_low_top
set cm_low_top = $&cm_pm_low_top
alterparam high=1
alterparam top=0
reset
ac dec 20 1 2g
let vdm = (v(drivepdv) - v(drivendv)) / 2
let idm = (i(vprobepdv) - i(vprobendv)) / 2
let vdi = (v(drivepdi) - v(drivendi)) / 2
let idi = (i(vprobepdi) - i(vprobendi)) / 2
let loop = -1 / (1 - 1 / (2 * (idm * vdi - vdm * idi) + vdm + idi))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac dm_cross_high_bottom when gain=1 fall=1
meas ac dm_at_high_bottom find phase at=dm_cross_high_bottom
let dm_pm_high_bottom = 180 - (phase[0] - dm_at_high_bottom)
print dm_pm_high_bottom
let vcm = (v(drivepcv) + v(drivencv)) / 2
let icm = (i(vprobepcv) + i(vprobencv)) / 2
let vci = (v(drivepci) + v(drivenci)) / 2
let ici = (i(vprobepci) + i(vprobenci)) / 2
let loop = -1 / (1 - 1 / (2 * (icm * vci - vcm * ici) + vcm + ici))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac cm_cross_high_bottom when gain=1 fall=1
meas ac cm_at_high_bottom find phase at=cm_cross_high_bottom
let cm_pm_high_bottom = 180 - (phase[0] - cm_at_high_bottom)
print cm_pm_high_bottom
set dm_high_bottom = $&dm_pm_high_bottom
set cm_high_bottom = $&cm_pm_high_bottom
alterparam high=1
alterparam top=1
reset
ac dec 20 1 2g
let vdm = (v(drivepdv) - v(drivendv)) / 2
let idm = (i(vprobepdv) - i(vprobendv)) / 2
let vdi = (v(drivepdi) - v(drivendi)) / 2
let idi = (i(vprobepdi) - i(vprobendi)) / 2
let loop = -1 / (1 - 1 / (2 * (idm * vdi - vdm * idi) + vdm + idi))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac dm_cross_high_top when gain=1 fall=1
meas ac dm_at_high_top find phase at=dm_cross_high_top
let dm_pm_high_top = 180 - (phase[0] - dm_at_high_top)
print dm_pm_high_top
let vcm = (v(drivepcv) + v(drivencv)) / 2
let icm = (i(vprobepcv) + i(vprobencv)) / 2
let vci = (v(drivepci) + v(drivenci)) / 2
let ici = (i(vprobepci) + i(vprobenci)) / 2
let loop = -1 / (1 - 1 / (2 * (icm * vci - vcm * ici) + vcm + ici))
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
meas ac cm_cross_high_top when gain=1 fall=1
meas ac cm_at_high_top find phase at=cm_cross_high_top
let cm_pm_high_top = 180 - (phase[0] - cm_at_high_top)
print cm_pm_high_top
set dm_high_top = $&dm_pm_high_top
set cm_high_top = $&cm_pm_high_top
let dm_phase_deg = $&dm_pm_high_top
if $dm_low_bottom < dm_phase_deg
  let dm_phase_deg = $dm_low_bottom
end
if $dm_low_top < dm_phase_deg
  let dm_phase_deg = $dm_low_top
end
if $dm_high_bottom < dm_phase_deg
  let dm_phase_deg = $dm_high_bottom
end
let cm_phase_deg = $&cm_pm_high_top
if $cm_low_bottom < cm_phase_deg
  let cm_phase_deg = $cm_low_bottom
end
if $cm_low_top < cm_phase_deg
  let cm_phase_deg = $cm_low_top
end
if $cm_high_bottom < cm_phase_deg
  let cm_phase_deg = $cm_high_bottom
end
print dm_phase_deg cm_phase_deg
.endc
.end
