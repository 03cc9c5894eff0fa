* Pair edge_pair_pmos_short: PMOS 2 + 2 units placed dABd/dBAd
* written by python -m elect build
.subckt edge_pair_pmos_short DA DB G S VDD
XU1 S S S VDD sg13_lv_pmos w=1.395u l=0.13u ng=1 m=1
XU2 DA G S VDD sg13_lv_pmos w=1.395u l=0.13u ng=1 m=1
XU3 DB G S VDD sg13_lv_pmos w=1.395u l=0.13u ng=1 m=1
XU4 S S S VDD sg13_lv_pmos w=1.395u l=0.13u ng=1 m=1
XU5 S S S VDD sg13_lv_pmos w=1.395u l=0.13u ng=1 m=1
XU6 DB G S VDD sg13_lv_pmos w=1.395u l=0.13u ng=1 m=1
XU7 DA G S VDD sg13_lv_pmos w=1.395u l=0.13u ng=1 m=1
XU8 S S S VDD sg13_lv_pmos w=1.395u l=0.13u ng=1 m=1
.ends
