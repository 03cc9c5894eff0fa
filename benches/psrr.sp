* OTA3 supply rejection of the unity-gain follower, AC on VDD and then on VSS
.param inp_above=0
.param vinp={inp_above + vdd/2}
.param ib=3u

VDD vdd 0 dc {vdd} ac 1
VSS vss 0 dc 0 ac 0
VCM vcm 0 {vdd/2}
IIB ib 0 {ib}
VINP inp 0 {vinp}
XDUT inp out out vcm ib vdd vss ota3
CL out 0 {cload}

.control
ac lin 1 1 1
let psrr_plus_db = -db(v(out) / v(vdd))

alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 1 1
let psrr_minus_db = -db(v(out) / v(vss))

echo "psrr_plus_db = $&ac1.psrr_plus_db"
echo "psrr_minus_db = $&psrr_minus_db"
.endc
.end
