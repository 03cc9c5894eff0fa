* CapacitorArray ota3_compensation: cap_cmim units of 5.3 x 5.3 um, counts 21, 19, 0 dummies
* written by python -m elect build
.subckt ota3_compensation T1 B1 T2 B2
XC1_1 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_2 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_3 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_4 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_5 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_6 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_7 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_8 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_9 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_10 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_11 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_12 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_13 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_14 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_15 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_16 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_17 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_18 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_19 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_20 T1 B1 cap_cmim w=5.3u l=5.3u
XC1_21 T1 B1 cap_cmim w=5.3u l=5.3u
XC2_1 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_2 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_3 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_4 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_5 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_6 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_7 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_8 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_9 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_10 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_11 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_12 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_13 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_14 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_15 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_16 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_17 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_18 T2 B2 cap_cmim w=5.3u l=5.3u
XC2_19 T2 B2 cap_cmim w=5.3u l=5.3u
.ends
