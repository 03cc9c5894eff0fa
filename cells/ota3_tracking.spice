* BulkGroup ota3_tracking_input: 6 sg13_lv_pmos, each body its own n-well, inside a p+ ring on VSS and an n+ ring on VDD
* written by python -m elect build
.subckt ota3_tracking_input N2 O1 O2 IB VDD INP INN VSS
XD1 INP INP INP INP sg13_lv_pmos w=2.25u l=1u ng=1 m=1
XM6P N2 IB VDD INP sg13_lv_pmos w=2.25u l=1u ng=1 m=1
XMRP IB IB VDD INP sg13_lv_pmos w=4.5u l=1u ng=2 m=1
XM1 O1 IB VDD INP sg13_lv_pmos w=9u l=1u ng=4 m=1
XM2 O2 IB VDD INN sg13_lv_pmos w=9u l=1u ng=4 m=1
XMRN IB IB VDD INN sg13_lv_pmos w=4.5u l=1u ng=2 m=1
XM6N N2 IB VDD INN sg13_lv_pmos w=2.25u l=1u ng=1 m=1
XD2 INN INN INN INN sg13_lv_pmos w=2.25u l=1u ng=1 m=1
.ends

* Pair ota3_tracking_load_pair: NMOS 2 + 2 units placed dABd/dBAd
* written by python -m elect build
.subckt ota3_tracking_load_pair DA DB G S VSS
XU1 S S S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU2 DA G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU3 DB G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU4 S S S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU5 S S S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU6 DB G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU7 DA G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU8 S S S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
.ends

* Mirror ota3_tracking_second: NMOS ratios 1:1 of one 1.5 um unit, 1 dummy at each end
* written by python -m elect build
.subckt ota3_tracking_second D1 D2 G S VSS
XU1 S G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU2 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU3 D2 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU4 S G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
.ends

* Mirror ota3_tracking_sink: NMOS ratios 4 of one 1.5 um unit, 1 dummy at each end
* written by python -m elect build
.subckt ota3_tracking_sink D1 G S VSS
XU1 S G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU2 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU3 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU4 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU5 D1 G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
XU6 S G S VSS sg13_lv_nmos w=1.5u l=2.5u ng=1 m=1
.ends

* Pair ota3_tracking_output_pair: PMOS 4 + 1 units placed dAABAAd
* written by python -m elect build
.subckt ota3_tracking_output_pair DA DB G S VDD
XU1 S S S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU2 DA G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU3 DA G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU4 DB G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU5 DA G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU6 DA G S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
XU7 S S S VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
.ends

* ResistorArray ota3_tracking_resistors: 2 rhigh of 16 segments 0.5 um by 17.27 um, interleaved, a dummy at each end
* written by python -m elect build
.subckt ota3_tracking_resistors A1 B1 A2 B2 VSS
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

* CapacitorArray ota3_tracking_compensation: cap_cmim units of 5.3 x 5.3 um, counts 21, 19, 0 dummies
* written by python -m elect build
.subckt ota3_tracking_compensation T1 B1 T2 B2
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

* OTA3 ota3_tracking: bulk-driven three-stage class-AB OTA
* written by python -m elect build
.subckt ota3_tracking INP INN OUT IB VDD VSS
XINPUT N2 O1 O2 IB VDD INP INN VSS ota3_tracking_input
XLOAD O1 O2 G34 VSS VSS ota3_tracking_load_pair
XSECOND N2 N10 O2 VSS VSS ota3_tracking_second
XSINK OUT N2 VSS VSS ota3_tracking_sink
XOUTPUT OUT N10 N10 VDD VDD ota3_tracking_output_pair
XRESISTORS O1 G34 O2 G34 VSS ota3_tracking_resistors
XCOMPENSATION O1 OUT N2 OUT ota3_tracking_compensation
.ends
