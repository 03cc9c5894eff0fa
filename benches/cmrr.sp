* OTA3 common-mode rejection in open loop, differential run and then common-mode run
.param inp_above=0
.param vinp={inp_above + vdd/2}
.param ib=3u

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IIB ib 0 {ib}
VINP inp 0 dc {vinp} ac 0.5
XDUT inp inn out vcm ib vdd 0 ota3
CL out 0 {cload}

* LF closes the loop at DC only, CF carries the AC of VX onto INN
LF out inn 1g
CF inn x 1
VX x 0 dc 0 ac 0.5 180

.control
ac lin 1 1 1
let ad = mag(v(out) / (v(inp) - v(inn)))

alter @vx[acphase]=0
ac lin 1 1 1
let acm = mag(v(out) / (0.5 * (v(inp) + v(inn))))

let ad_db = db(ac1.ad)
let acm_db = db(acm)
let cmrr_db = ad_db - acm_db
echo "ad_db = $&ad_db"
echo "acm_db = $&acm_db"
echo "cmrr_db = $&cmrr_db"
.endc
.end
