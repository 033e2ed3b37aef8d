dolf stability: differential and common-mode loop phase margin by Tian probes at the four tuning extremes
.param case=0 high={floor(case/2)} top={case - 2*floor(case/2)}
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

* one filter with its fixture and a probe at each op-amp output; the ac values pick the injection
.subckt probed vdd cm vtune range vpa=0 vna=0 ipa=0 ina=0
xmref mref mref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmout ibias mref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
iref mref 0 10u
xdut vdd 0 inp inn outp outn drivep driven vtune ibias range vdd dolf_cut
rinp inp cm 100
rinn inn cm 100
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
vprobep drivep outp dc 0 ac {vpa}
vproben driven outn dc 0 ac {vna}
iprobep 0 drivep dc 0 ac {ipa}
iproben 0 driven dc 0 ac {ina}
.ends

vsupply vdd 0 {vdd}
vcm cm 0 0.6
vtune tune0 0 {vtune}
rtune tune0 vtune 10k
vrange range 0 {high*vdd}

xdv vdd cm vtune range probed vpa=1 vna=-1
xdi vdd cm vtune range probed ipa=1 ina=-1
xcv vdd cm vtune range probed vpa=1 vna=1
xci vdd cm vtune range probed ipa=1 ina=1

.control
let case = 0
let dm_phase_deg = 360
let cm_phase_deg = 360
foreach name low_bottom low_top high_bottom high_top
  alterparam case = $&case
  reset
  ac dec 20 1 2g

  * loop gains from the voltage and current injections
  let vv = (v(xdv.drivep) - v(xdv.driven)) / 2
  let iv = (i(v.xdv.vprobep) - i(v.xdv.vproben)) / 2
  let vi = (v(xdi.drivep) - v(xdi.driven)) / 2
  let ii = (i(v.xdi.vprobep) - i(v.xdi.vproben)) / 2
  let dmloop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))
  let vv = (v(xcv.drivep) + v(xcv.driven)) / 2
  let iv = (i(v.xcv.vprobep) + i(v.xcv.vproben)) / 2
  let vi = (v(xci.drivep) + v(xci.driven)) / 2
  let ii = (i(v.xci.vprobep) + i(v.xci.vproben)) / 2
  let cmloop = -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))

  foreach mode dm cm
    let gain = abs({$mode}loop)
    let phase = 180 / pi * cph({$mode}loop)
    meas ac cross when gain=1 fall=1
    meas ac at_cross find phase at=cross
    let margin = 180 - (phase[0] - at_cross)
    echo {$mode}_pm_$name = $&margin
    let {$mode}_margin = margin
  end
  if dm_margin < dm_phase_deg
    let dm_phase_deg = dm_margin
  end
  if cm_margin < cm_phase_deg
    let cm_phase_deg = cm_margin
  end
  let case = case + 1
end
print dm_phase_deg cm_phase_deg
.endc
.end
