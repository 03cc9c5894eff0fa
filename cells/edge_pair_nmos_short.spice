* Pair edge_pair_nmos_short: NMOS 2 + 1 units placed dABAd
* written by python -m elect build
.subckt edge_pair_nmos_short DA DB GA GB S VSS
XU1 S S S VSS sg13_lv_nmos w=1.395u l=0.13u ng=1 m=1
XU2 DA GA S VSS sg13_lv_nmos w=1.395u l=0.13u ng=1 m=1
XU3 DB GB S VSS sg13_lv_nmos w=1.395u l=0.13u ng=1 m=1
XU4 DA GA S VSS sg13_lv_nmos w=1.395u l=0.13u ng=1 m=1
XU5 S S S VSS sg13_lv_nmos w=1.395u l=0.13u ng=1 m=1
.ends
