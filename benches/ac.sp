* OTA3 open-loop gain, AC on INP and then on INN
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
VX x 0 dc 0 ac 0

.control
ac dec 200 1 1g
let gain_inp = v(out) / v(inp)
wrdata ac_inp.txt gain_inp

alter @vinp[acmag]=0
alter @vx[acmag]=1
ac dec 200 1 1g
let gain_inn = v(out) / v(inn)
wrdata ac_inn.txt gain_inn
.endc
.end
