* ota3_tracking in the pinout of ota3, so that the OTA3 benches run on it unchanged.
* No device of the variant takes VCM, so that port is left open.
.subckt ota3 INP INN OUT VCM IB VDD VSS
XTRACKING INP INN OUT IB VDD VSS ota3_tracking
.ends
