* Pair ota3_output_pair: PMOS 4 + 1 units placed dAABAAd
* written by python -m elect build
.subckt ota3_output_pair DA DB G S VDD
XU1 S S S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU2 DA G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU3 DA G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU4 DB G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU5 DA G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU6 DA G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU7 S S S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends
