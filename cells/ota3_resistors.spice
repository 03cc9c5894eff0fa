* ResistorArray ota3_resistors: 2 rhigh of 16 segments 0.5 um by 17.27 um, interleaved, a dummy at each end
* written by python -m elect build
.subckt ota3_resistors A1 B1 A2 B2 VSS
XD1 VSS VSS VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_1 A1 N1_1 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_1 A2 N2_1 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_2 N2_1 N2_2 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_2 N1_1 N1_2 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_3 N1_2 N1_3 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_3 N2_2 N2_3 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_4 N2_3 N2_4 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_4 N1_3 N1_4 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_5 N1_4 N1_5 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_5 N2_4 N2_5 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_6 N2_5 N2_6 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_6 N1_5 N1_6 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_7 N1_6 N1_7 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_7 N2_6 N2_7 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_8 N2_7 N2_8 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_8 N1_7 N1_8 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_9 N1_8 N1_9 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_9 N2_8 N2_9 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_10 N2_9 N2_10 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_10 N1_9 N1_10 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_11 N1_10 N1_11 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_11 N2_10 N2_11 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_12 N2_11 N2_12 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_12 N1_11 N1_12 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_13 N1_12 N1_13 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_13 N2_12 N2_13 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_14 N2_13 N2_14 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_14 N1_13 N1_14 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_15 N1_14 N1_15 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_15 N2_14 N2_15 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR2_16 N2_15 B2 VSS rhigh w=0.5u l=17.27u m=1 b=0
XR1_16 N1_15 B1 VSS rhigh w=0.5u l=17.27u m=1 b=0
XD2 VSS VSS VSS rhigh w=0.5u l=17.27u m=1 b=0
.ends
