dolf_resistors value of one resistor at vtune = vdd, channel at 0.6 V, both ranges
vdd vga 0 {vdd}
vhigh vgb 0 {vdd}
vin inp 0 0.605
vx xp 0 0.595
vcm cm 0 0.6

xres inp cm xp cm cm cm cm cm vga vgb 0 dolf_resistors

.control
op
let r_high_kohm = 0.01 / abs(i(vin)) / 1e3
print r_high_kohm
set r_high = "$&r_high_kohm"
alter vhigh dc = 0
op
let r_low_kohm = 0.01 / abs(i(vin)) / 1e3
let range_ratio = r_low_kohm / $r_high
print r_low_kohm range_ratio
.endc
.end
