* CapacitorArray edge_capacitor_small: cap_cmim units of 2.4 x 2.4 um, counts 1, 0 dummies
* written by python -m elect build
.subckt edge_capacitor_small T1 B1
XC1_1 T1 B1 cap_cmim w=2.4u l=2.4u
.ends
