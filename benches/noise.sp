* OTA3 input-referred noise in open loop, referred to INP
.param inp_above=0
.param vinp={inp_above + vdd/2}
.param ib=3u

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IIB ib 0 {ib}
VINP inp 0 dc {vinp} ac 1
XDUT inp inn out vcm ib vdd 0 ota3
CL out 0 {cload}

* LF closes the loop at DC only, CF grounds INN above a few uHz
LF out inn 1g
CF inn x 1
VX x 0 0

.control
noise v(out) vinp lin 1 1meg 1meg
setplot noise1
let vn_1mhz_nv = 1e9 * inoise_spectrum
echo "vn_1mhz_nv = $&vn_1mhz_nv"
.endc
.end
