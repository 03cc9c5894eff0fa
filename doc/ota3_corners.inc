.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: At VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 63.56, 1.809, 51.69, 0, 18.21
   tt_cold, 64.96, 1.969, 53.77, 0, 18.02
   tt_hot, 61.88, 1.653, 49.78, 0, 18.47
   ss, 63.27, 1.753, 50.59, 0, 17.74
   ss_cold, 64.70, 1.914, 52.34, 0, 17.51
   ss_hot, 61.57, 1.593, 49.03, 0, 18.03
   ff, 63.86, 1.873, 52.84, 0, 18.71
   ff_cold, 65.22, 2.029, 55.28, 0, 18.57
   ff_hot, 62.14, 1.721, 50.62, 0, 18.95
   sf, 63.73, 1.827, 51.31, 0, 18.26
   sf_cold, 65.08, 1.983, 53.46, 0, 18.07
   sf_hot, 62.14, 1.675, 49.31, 0, 18.52
   fs, 63.41, 1.794, 52.08, 0, 18.18
   fs_cold, 64.86, 1.956, 54.11, 0, 17.99
   fs_hot, 61.63, 1.634, 50.26, 0, 18.43
   ss_hot_0v84_clow, 62.25, 1.743, 45.60, 0, 18.22
   fs_hot_0v76_rlow_clow, 59.69, 1.690, 47.68, 0, 18.24
   ss_hot_0v76_rlow_chigh, 59.54, 1.433, 52.83, 0, 17.83
   tt_cold_0v76_rhigh_clow, 64.91, 2.062, 52.12, 0, 17.79
   ff_cold_0v84_rhigh_clow, 66.51, 2.194, 54.58, 0, 18.79
   ff_hot_0v84, 62.80, 1.760, 50.51, 0, 19.13
