* Mirror mirror_nmos_three_outputs: NMOS ratios 1:1:2 of one 2.0 um unit, 1 dummy at each end
* written by python -m elect build
.subckt mirror_nmos_three_outputs D1 D2 D3 G S VSS
XU1 S G S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XU2 D3 G S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XU3 D1 G S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XU4 D2 G S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XU5 D3 G S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
XU6 S G S VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends
