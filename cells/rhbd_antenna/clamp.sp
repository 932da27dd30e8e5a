* rhbd_antenna clamp and leakage bench
xup   up   vdd vss rhbd_antenna
xdown down vdd vss rhbd_antenna
xlow  low  vdd vss rhbd_antenna
xhigh high vdd vss rhbd_antenna
vvdd  vdd  0   {vdd}
vvss  vss  0   0

* 1 uA pushed past each rail, and A held at each rail
iup   0    up   dc 1u
idown down 0    dc 1u
vlow  low  0    dc 0
vhigh high vdd  dc 0

.control
op
let clamp_high_v = v(up) - v(vdd)
let clamp_low_v = -v(down)
let leakage_low_pa = 1e12 * abs(i(vlow))
let leakage_high_pa = 1e12 * abs(i(vhigh))
print clamp_high_v clamp_low_v leakage_low_pa leakage_high_pa
.endc
.end
