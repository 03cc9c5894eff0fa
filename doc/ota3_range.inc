.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: INP 0.15 V above VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 60.14, 1.385, 66.70, 0, 15.35
   tt_cold, 61.97, 1.480, 70.21, 0, 15.00
   tt_hot, 57.78, 1.280, 63.38, 0, 15.71
   ss, 60.02, 1.360, 65.18, 0, 14.95
   ss_cold, 61.85, 1.459, 68.48, 0, 14.57
   ss_hot, 57.70, 1.250, 62.08, 0, 15.36
   ff, 60.26, 1.412, 68.30, 0, 15.76
   ff_cold, 62.08, 1.501, 71.99, 0, 15.46
   ff_hot, 57.56, 1.309, 65.05, 0, 16.08
   sf, 60.21, 1.393, 66.56, 0, 15.36
   sf_cold, 62.00, 1.485, 70.11, 0, 15.02
   sf_hot, 57.93, 1.291, 63.16, 0, 15.72
   fs, 60.09, 1.378, 66.86, 0, 15.33
   fs_cold, 61.95, 1.475, 70.35, 0, 14.99
   fs_hot, 57.59, 1.270, 63.67, 0, 15.71
   ss_hot_0v84_clow, 58.42, 1.377, 58.93, 0, 15.50
   fs_hot_0v76_rlow_clow, 55.29, 1.336, 59.85, 0, 15.60
   ss_hot_0v76_rlow_chigh, 55.33, 1.120, 64.61, 0, 15.24
   tt_cold_0v76_rhigh_clow, 62.11, 1.580, 68.76, 0, 14.80
   ff_cold_0v84_rhigh_clow, 63.63, 1.636, 72.24, 0, 15.62
   ff_hot_0v84, 58.24, 1.330, 65.38, 0, 16.21
