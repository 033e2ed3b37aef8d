dolf power: supply power enabled and idle, supply and input current in power-down
.include fixture.sp
.param en0=1 en1=0 ten=20u range0=1 range1=1 vtune={vdd}

* 100 mV per side from 25 us, after power-down, so the input pins see the resistor network at its lowest value
vinp sigp 0 dc {vicm} pwl(0 {vicm} 25u {vicm} 25.1u {vicm + 0.1})
vinn sign 0 dc {vicm} pwl(0 {vicm} 25u {vicm} 25.1u {vicm - 0.1})

.control
save vpin#branch vmirror#branch vinp#branch vinn#branch supply
tran 10n 40u
meas tran pin_on avg i(vpin) from=15u to=19u
meas tran mirror_on avg i(vmirror) from=15u to=19u
meas tran pin_off avg i(vpin) from=36u to=40u
meas tran mirror_off avg i(vmirror) from=36u to=40u
meas tran inp_off avg i(vinp) from=36u to=40u
meas tran inn_off avg i(vinn) from=36u to=40u
meas tran supply_v avg v(supply) from=15u to=19u
let supply_mw = supply_v * (pin_on + mirror_on) * 1e3
let down_ua = (pin_off + mirror_off) * 1e6
let input_down_ua = (abs(inp_off) + abs(inn_off)) * 1e6
print supply_mw down_ua input_down_ua
.endc
.end
