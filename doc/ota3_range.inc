.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: INP 0.15 V above VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 60.14, 1.372, 67.04, 0, 15.35
   tt_cold, 61.97, 1.465, 70.51, 0, 15.00
   tt_hot, 57.78, 1.268, 63.75, 0, 15.71
   ss, 60.02, 1.347, 65.53, 0, 14.95
   ss_cold, 61.85, 1.445, 68.80, 0, 14.57
   ss_hot, 57.70, 1.239, 62.46, 0, 15.36
   ff, 60.26, 1.398, 68.63, 0, 15.76
   ff_cold, 62.08, 1.486, 72.28, 0, 15.46
   ff_hot, 57.56, 1.297, 65.42, 0, 16.09
   sf, 60.21, 1.379, 66.91, 0, 15.36
   sf_cold, 62.00, 1.470, 70.41, 0, 15.02
   sf_hot, 57.93, 1.279, 63.53, 0, 15.72
   fs, 60.09, 1.365, 67.20, 0, 15.34
   fs_cold, 61.95, 1.460, 70.65, 0, 14.99
   fs_hot, 57.59, 1.258, 64.04, 0, 15.71
   ss_hot_0v84_clow, 58.42, 1.366, 59.32, 0, 15.50
   fs_hot_0v76_rlow_clow, 55.29, 1.324, 60.23, 0, 15.60
   ss_hot_0v76_rlow_chigh, 55.33, 1.109, 64.98, 0, 15.24
   tt_cold_0v76_rhigh_clow, 62.11, 1.566, 69.06, 0, 14.80
   ff_cold_0v84_rhigh_clow, 63.63, 1.621, 72.50, 0, 15.62
   ff_hot_0v84, 58.24, 1.318, 65.74, 0, 16.21
