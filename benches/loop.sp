* OTA3 loop gain of the unity-gain follower by Tian's probe, then a 10 mV step
.param inp_above=0
.param vinp={inp_above + vdd/2}
.param ib=3u

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IIB ib 0 {ib}
VINP inp 0 dc {vinp} pwl(0 {vinp} 1u {vinp} 1.01u {vinp + 0.01})
XDUT inp inn out vcm ib vdd 0 ota3
CL out 0 {cload}

* probe in the feedback wire, voltage from OUT to INN and current into INN
VPROBE inn out dc 0 ac 1
IPROBE 0 inn dc 0 ac 0

.control
ac dec 200 1 1g
let ip1 = i(vprobe)
let vn1 = v(inn)

alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 200 1 1g
let ip2 = i(vprobe)
let vn2 = v(inn)
let loop = -1 / (1 - 1 / (2 * (ac1.ip1 * vn2 - ac1.vn1 * ip2) + ac1.vn1 + ip2))
wrdata loop.txt loop

tran 5n 20u
meas tran ring_max max v(out) from=19u to=20u
meas tran ring_min min v(out) from=19u to=20u
let ring_mv = 1e3 * (ring_max - ring_min)
echo "ring_mv = $&ring_mv"
.endc
.end
