* CapacitorArray edge_capacitors_small: cap_cmim units of 2.4 x 2.4 um, counts 2, 1, 13 dummies
* written by python -m elect build
.subckt edge_capacitors_small T1 B1 T2 B2 VSS
XC1_1 T1 B1 cap_cmim w=2.4u l=2.4u
XC1_2 T1 B1 cap_cmim w=2.4u l=2.4u
XC2_1 T2 B2 cap_cmim w=2.4u l=2.4u
XD1 VSS VSS cap_cmim w=2.4u l=2.4u
XD2 VSS VSS cap_cmim w=2.4u l=2.4u
XD3 VSS VSS cap_cmim w=2.4u l=2.4u
XD4 VSS VSS cap_cmim w=2.4u l=2.4u
XD5 VSS VSS cap_cmim w=2.4u l=2.4u
XD6 VSS VSS cap_cmim w=2.4u l=2.4u
XD7 VSS VSS cap_cmim w=2.4u l=2.4u
XD8 VSS VSS cap_cmim w=2.4u l=2.4u
XD9 VSS VSS cap_cmim w=2.4u l=2.4u
XD10 VSS VSS cap_cmim w=2.4u l=2.4u
XD11 VSS VSS cap_cmim w=2.4u l=2.4u
XD12 VSS VSS cap_cmim w=2.4u l=2.4u
XD13 VSS VSS cap_cmim w=2.4u l=2.4u
.ends
