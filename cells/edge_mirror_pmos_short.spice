* Mirror edge_mirror_pmos_short: PMOS ratios 1 of one 0.895 um unit, 0 dummy at each end
* written by python -m elect build
.subckt edge_mirror_pmos_short D1 G S VDD
XU1 D1 G S VDD sg13_lv_pmos w=0.895u l=0.13u ng=1 m=1
.ends
