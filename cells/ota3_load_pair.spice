* Pair ota3_load_pair: NMOS 2 + 2 units placed dABd/dBAd
* written by python -m elect build
.subckt ota3_load_pair DA DB G S VSS
XU1 S S S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU2 DA G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU3 DB G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU4 S S S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU5 S S S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU6 DB G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU7 DA G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU8 S S S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
.ends
