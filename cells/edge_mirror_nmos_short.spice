* Mirror edge_mirror_nmos_short: NMOS ratios 1 of one 0.895 um unit, 0 dummy at each end
* written by python -m elect build
.subckt edge_mirror_nmos_short D1 G S VSS
XU1 D1 G S VSS sg13_lv_nmos w=0.895u l=0.13u ng=1 m=1
.ends
