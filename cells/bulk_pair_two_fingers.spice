* BulkPair bulk_pair_two_fingers: two sg13_lv_pmos, each body its own n-well, inside a p+ ring on VSS and an n+ ring on VDD
* written by python -m elect build
.subckt bulk_pair_two_fingers DA DB G S BA BB VSS VDD
XA1 DA G S BA sg13_lv_pmos w=9u l=1u ng=2 m=1
XB2 DB G S BB sg13_lv_pmos w=9u l=1u ng=2 m=1
.ends
