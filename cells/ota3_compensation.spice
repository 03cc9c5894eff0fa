* CapacitorArray ota3_compensation: cap_cmim units of 4.595 x 4.595 um, counts 21, 34, 35 dummies
* written by python -m elect build
.subckt ota3_compensation T1 B1 T2 B2 VSS
XC1_1 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_2 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_3 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_4 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_5 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_6 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_7 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_8 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_9 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_10 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_11 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_12 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_13 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_14 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_15 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_16 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_17 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_18 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_19 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_20 T1 B1 cap_cmim w=4.595u l=4.595u
XC1_21 T1 B1 cap_cmim w=4.595u l=4.595u
XC2_1 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_2 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_3 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_4 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_5 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_6 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_7 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_8 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_9 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_10 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_11 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_12 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_13 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_14 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_15 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_16 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_17 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_18 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_19 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_20 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_21 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_22 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_23 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_24 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_25 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_26 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_27 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_28 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_29 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_30 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_31 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_32 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_33 T2 B2 cap_cmim w=4.595u l=4.595u
XC2_34 T2 B2 cap_cmim w=4.595u l=4.595u
XD1 VSS VSS cap_cmim w=4.595u l=4.595u
XD2 VSS VSS cap_cmim w=4.595u l=4.595u
XD3 VSS VSS cap_cmim w=4.595u l=4.595u
XD4 VSS VSS cap_cmim w=4.595u l=4.595u
XD5 VSS VSS cap_cmim w=4.595u l=4.595u
XD6 VSS VSS cap_cmim w=4.595u l=4.595u
XD7 VSS VSS cap_cmim w=4.595u l=4.595u
XD8 VSS VSS cap_cmim w=4.595u l=4.595u
XD9 VSS VSS cap_cmim w=4.595u l=4.595u
XD10 VSS VSS cap_cmim w=4.595u l=4.595u
XD11 VSS VSS cap_cmim w=4.595u l=4.595u
XD12 VSS VSS cap_cmim w=4.595u l=4.595u
XD13 VSS VSS cap_cmim w=4.595u l=4.595u
XD14 VSS VSS cap_cmim w=4.595u l=4.595u
XD15 VSS VSS cap_cmim w=4.595u l=4.595u
XD16 VSS VSS cap_cmim w=4.595u l=4.595u
XD17 VSS VSS cap_cmim w=4.595u l=4.595u
XD18 VSS VSS cap_cmim w=4.595u l=4.595u
XD19 VSS VSS cap_cmim w=4.595u l=4.595u
XD20 VSS VSS cap_cmim w=4.595u l=4.595u
XD21 VSS VSS cap_cmim w=4.595u l=4.595u
XD22 VSS VSS cap_cmim w=4.595u l=4.595u
XD23 VSS VSS cap_cmim w=4.595u l=4.595u
XD24 VSS VSS cap_cmim w=4.595u l=4.595u
XD25 VSS VSS cap_cmim w=4.595u l=4.595u
XD26 VSS VSS cap_cmim w=4.595u l=4.595u
XD27 VSS VSS cap_cmim w=4.595u l=4.595u
XD28 VSS VSS cap_cmim w=4.595u l=4.595u
XD29 VSS VSS cap_cmim w=4.595u l=4.595u
XD30 VSS VSS cap_cmim w=4.595u l=4.595u
XD31 VSS VSS cap_cmim w=4.595u l=4.595u
XD32 VSS VSS cap_cmim w=4.595u l=4.595u
XD33 VSS VSS cap_cmim w=4.595u l=4.595u
XD34 VSS VSS cap_cmim w=4.595u l=4.595u
XD35 VSS VSS cap_cmim w=4.595u l=4.595u
.ends
