* ResistorArray edge_resistors_short: 2 rhigh of 2 segments 0.5 um by 0.96 um, interleaved, a dummy at each end
* written by python -m elect build
.subckt edge_resistors_short A1 B1 A2 B2 VSS
XD1 VSS VSS VSS rhigh w=0.5u l=0.96u m=1 b=0
XR1_1 A1 N1_1 VSS rhigh w=0.5u l=0.96u m=1 b=0
XR2_1 A2 N2_1 VSS rhigh w=0.5u l=0.96u m=1 b=0
XR2_2 N2_1 B2 VSS rhigh w=0.5u l=0.96u m=1 b=0
XR1_2 N1_1 B1 VSS rhigh w=0.5u l=0.96u m=1 b=0
XD2 VSS VSS VSS rhigh w=0.5u l=0.96u m=1 b=0
.ends
