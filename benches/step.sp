* OTA3 unity-gain inverter, a 400 mV step of OUT down and then back up
.param ib=3u
.param vstep=0.4

VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}
IIB ib 0 {ib}
VINP inp 0 {vdd/2}
VIN in 0 pwl(0 {vdd/2 - vstep/2} 1u {vdd/2 - vstep/2} 1.001u {vdd/2 + vstep/2}
+ 21u {vdd/2 + vstep/2} 21.001u {vdd/2 - vstep/2})
RIN in inn 100k
RF inn out 100k
XDUT inp inn out vcm ib vdd 0 ota3
CL out 0 {cload}

.control
tran 2n 41u
wrdata step.txt v(in) v(out)
.endc
.end
