.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: INP 0.15 V above VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 60.16, 1.423, 69.24, 0, 15.35
   tt_cold, 61.98, 1.517, 72.68, 0, 15.01
   tt_hot, 57.79, 1.317, 65.88, 0, 15.71
   ss, 60.04, 1.397, 67.82, 0, 14.95
   ss_cold, 61.87, 1.497, 71.09, 0, 14.57
   ss_hot, 57.71, 1.286, 64.66, 0, 15.36
   ff, 60.28, 1.450, 70.74, 0, 15.76
   ff_cold, 62.10, 1.539, 74.32, 0, 15.46
   ff_hot, 57.58, 1.346, 67.46, 0, 16.09
   sf, 60.23, 1.431, 69.12, 0, 15.36
   sf_cold, 62.02, 1.523, 72.59, 0, 15.02
   sf_hot, 57.94, 1.328, 65.68, 0, 15.72
   fs, 60.11, 1.416, 69.39, 0, 15.34
   fs_cold, 61.96, 1.512, 72.80, 0, 14.99
   fs_hot, 57.61, 1.306, 66.14, 0, 15.71
   ss_hot_0v84_clow, 58.44, 1.423, 61.81, 0, 15.50
   fs_hot_0v76_rlow_clow, 55.31, 1.377, 62.42, 0, 15.60
   ss_hot_0v76_rlow_chigh, 55.34, 1.148, 66.74, 0, 15.24
   tt_cold_0v76_rhigh_clow, 62.13, 1.626, 71.59, 0, 14.80
   ff_cold_0v84_rhigh_clow, 63.64, 1.683, 74.77, 0, 15.62
   ff_hot_0v84, 58.26, 1.368, 67.78, 0, 16.21
