.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: At VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 64.81, 1.779, 60.64, 0, 18.17
   tt_cold, 66.12, 1.901, 66.05, 0, 18.00
   tt_hot, 63.20, 1.648, 55.22, 0, 18.40
   ss, 64.49, 1.727, 59.19, 0, 17.73
   ss_cold, 65.82, 1.856, 64.16, 0, 17.53
   ss_hot, 62.86, 1.591, 54.24, 0, 17.99
   ff, 65.10, 1.835, 62.23, 0, 18.62
   ff_cold, 66.38, 1.951, 68.08, 0, 18.49
   ff_hot, 63.46, 1.711, 56.35, 0, 18.83
   sf, 64.96, 1.797, 60.22, 0, 18.21
   sf_cold, 66.22, 1.918, 65.69, 0, 18.04
   sf_hot, 63.44, 1.669, 54.73, 0, 18.45
   fs, 64.66, 1.762, 61.10, 0, 18.13
   fs_cold, 66.02, 1.887, 66.45, 0, 17.96
   fs_hot, 62.95, 1.628, 55.75, 0, 18.36
   ss_hot_0v84_clow, 63.58, 1.738, 50.44, 0, 18.17
   ss_hot_0v84_rlow_clow, 62.17, 1.727, 48.91, 0, 18.17
   fs_hot_0v76_rlow_clow, 60.87, 1.700, 50.37, 0, 18.18
   ss_hot_0v76_rhigh_chigh, 63.03, 1.454, 59.77, 0, 17.81
   ss_hot_0v76_rlow_chigh, 60.69, 1.447, 56.28, 0, 17.81
   tt_cold_0v76_rhigh_clow, 66.06, 1.974, 67.52, 0, 17.78
   ff_cold_0v84_rhigh_clow, 67.76, 2.089, 71.50, 0, 18.70
   ff_hot_0v84, 64.15, 1.749, 56.34, 0, 19.00
