.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: INP 0.15 V above VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 61.12, 1.361, 79.33, 0, 15.30
   tt_cold, 62.85, 1.392, 85.75, 0, 14.98
   tt_hot, 58.82, 1.304, 71.94, 0, 15.64
   ss, 60.99, 1.341, 77.50, 0, 14.95
   ss_cold, 62.72, 1.382, 83.88, 0, 14.59
   ss_hot, 58.74, 1.274, 70.39, 0, 15.33
   ff, 61.23, 1.382, 81.28, 0, 15.67
   ff_cold, 62.96, 1.403, 87.65, 0, 15.39
   ff_hot, 58.62, 1.334, 73.79, 0, 15.97
   sf, 61.19, 1.373, 79.15, 0, 15.32
   sf_cold, 62.88, 1.402, 85.66, 0, 15.00
   sf_hot, 58.97, 1.318, 71.64, 0, 15.65
   fs, 61.07, 1.350, 79.55, 0, 15.29
   fs_cold, 62.84, 1.383, 85.88, 0, 14.97
   fs_hot, 58.64, 1.290, 72.30, 0, 15.64
   ss_hot_0v84_clow, 59.52, 1.411, 66.68, 0, 15.46
   ss_hot_0v84_rlow_clow, 57.85, 1.401, 64.00, 0, 15.49
   fs_hot_0v76_rlow_clow, 56.22, 1.374, 65.32, 0, 15.54
   ss_hot_0v76_rhigh_chigh, 58.93, 1.145, 76.14, 0, 15.17
   ss_hot_0v76_rlow_chigh, 56.23, 1.148, 71.01, 0, 15.23
   tt_cold_0v76_rhigh_clow, 62.99, 1.467, 87.06, 0, 14.79
   ff_cold_0v84_rhigh_clow, 64.60, 1.509, 91.10, 0, 15.53
   ff_hot_0v84, 59.34, 1.360, 74.16, 0, 16.09
