* BulkPair edge_bulk_pair_short: two sg13_lv_pmos, each body its own n-well, inside a p+ ring on VSS and an n+ ring on VDD
* written by python -m elect build
.subckt edge_bulk_pair_short DA DB G S BA BB VSS VDD
XA1 DA G S BA sg13_lv_pmos w=0.895u l=0.13u ng=1 m=1
XB2 DB G S BB sg13_lv_pmos w=0.895u l=0.13u ng=1 m=1
.ends
