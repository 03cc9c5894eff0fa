* OTA3 input current of the unity-gain follower over the input range
.param ib=3u

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IIB ib 0 {ib}
VINP inp 0 {vdd/2}
XDUT inp out out vcm ib vdd 0 ota3
CL out 0 {cload}

.csparam low={vdd - icmr_span}
.csparam top={vdd}

.control
dc vinp $&low $&top 10m
let ibulk_na = 1e9 * abs(i(vinp))
let follow_mv = 1e3 * abs(v(out) - v(inp))
let ibulk_max_na = vecmax(ibulk_na)
let follow_max_mv = vecmax(follow_mv)
echo "ibulk_max_na = $&ibulk_max_na"
echo "follow_max_mv = $&follow_max_mv"
wrdata icmr.txt i(vinp) v(out)
.endc
.end
