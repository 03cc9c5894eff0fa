* BulkGroup ota3_input: 4 sg13_lv_pmos, each body its own n-well, inside a p+ ring on VSS and an n+ ring on VDD
* written by python -m elect build
.subckt ota3_input O1 O2 N2 IB VDD INP INN VCM VSS
XD1 INP INP INP INP sg13_lv_pmos w=4.5u l=1u ng=1 m=1
XM1 O1 IB VDD INP sg13_lv_pmos w=9u l=1u ng=2 m=1
XM2 O2 IB VDD INN sg13_lv_pmos w=9u l=1u ng=2 m=1
XMR IB IB VDD VCM sg13_lv_pmos w=9u l=1u ng=2 m=1
XM6 N2 IB VDD VCM sg13_lv_pmos w=4.5u l=1u ng=1 m=1
XD2 VCM VCM VCM VCM sg13_lv_pmos w=4.5u l=1u ng=1 m=1
.ends
