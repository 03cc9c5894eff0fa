* Mirror ota3_sink: NMOS ratios 4 of one 1.5 um unit, 1 dummy at each end
* written by python -m elect build
.subckt ota3_sink D1 G S VSS
XU1 S G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU2 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU3 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU4 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU5 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU6 S G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
.ends
