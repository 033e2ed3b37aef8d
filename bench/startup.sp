dolf_bias start-up after a slow supply ramp and after an enable toggle
.include ../spice/dolf_bias.sp
.param vdd=1.8

* supply ramp, enable following it, then power-down from 112 to 115 us
vsupply vdd 0 pwl(0 0 100u {vdd})
ven en 0 pwl(0 0 100u {vdd} 112u {vdd} 112.001u 0 115u 0 115.001u {vdd})

* 10 uA into ibias from a pmos mirror off vdd
iref mref 0 10u
xmref mref mref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmout ibias mref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

xbias vdd 0 ibias en pbias nbias pcas ncas enb dolf_bias

* gate loads of the op-amp and cmfb
xloadpb vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=896 l=1 nf=112 ad=259.8 as=259.8 pd=1857 ps=1857 $ 112 pbias units
xloadnb 0 nbias 0 0 sky130_fd_pr__nfet_01v8 w=200 l=2 nf=50 ad=58 as=58 pd=429 ps=429 $ 50 nbias units
xloadpc vdd pcas vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6 $ 20 pcas cascodes
xloadnc 0 ncas 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6 $ 20 ncas cascodes

* beta-multiplier current read from a copy of its resistor held at the same voltage, exact at every corner
erbeta rcopy 0 xbias.rbeta 0 1
vrbeta rcopy rtop 0
xrcopy1 rtop rmid 0 sky130_fd_pr__res_high_po w=1 l=8
xrcopy2 rmid 0 0 sky130_fd_pr__res_high_po w=1 l=8

* the resistor voltage is a small difference of two gate voltages, so the default reltol shows as 1% noise on it
.options reltol=1e-5

.control
tran 20n 120u
meas tran ibeta_ramp find i(vrbeta) at=110u
meas tran ibeta_toggle find i(vrbeta) at=120u
let ramp_ua = ibeta_ramp*1e6
let toggle_ua = ibeta_toggle*1e6
let bias_ua = ramp_ua
if toggle_ua < ramp_ua
  let bias_ua = toggle_ua
end
print ramp_ua toggle_ua bias_ua
.endc

.end
