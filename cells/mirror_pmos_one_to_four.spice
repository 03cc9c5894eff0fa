* Mirror mirror_pmos_one_to_four: PMOS ratios 1:4 of one 2.0 um unit, 1 dummy at each end
* written by python -m elect build
.subckt mirror_pmos_one_to_four D1 D2 G S VDD
XU1 S G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU2 D2 G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU3 D2 G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU4 D1 G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU5 D2 G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU6 D2 G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU7 S G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends
