* OTA3 operating point as a unity-gain follower
.param inp_above=0
.param vinp={inp_above + vdd/2}
.param ib=3u

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IIB ib 0 {ib}
VINP inp 0 {vinp}
XDUT inp out out vcm ib vdd 0 ota3
CL out 0 {cload}

.control
op
let idd_ua = -1e6 * i(vdd)
let vos_sys_mv = 1e3 * (v(out) - v(inp))
echo "idd_ua = $&idd_ua"
echo "vos_sys_mv = $&vos_sys_mv"
.endc
.end
