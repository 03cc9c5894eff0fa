* ResistorArray edge_resistor_short: 1 rhigh of 1 segments 0.5 um by 0.96 um, interleaved, a dummy at each end
* written by python -m elect build
.subckt edge_resistor_short A1 B1 VSS
XD1 VSS VSS VSS rhigh w=0.5u l=0.96u m=1 b=0
XR1_1 A1 B1 VSS rhigh w=0.5u l=0.96u m=1 b=0
XD2 VSS VSS VSS rhigh w=0.5u l=0.96u m=1 b=0
.ends
