.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: At VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 63.56, 1.795, 52.07, 0, 18.21
   tt_cold, 64.96, 1.952, 54.14, 0, 18.02
   tt_hot, 61.88, 1.641, 50.17, 0, 18.47
   ss, 63.27, 1.739, 50.98, 0, 17.74
   ss_cold, 64.70, 1.899, 52.71, 0, 17.51
   ss_hot, 61.57, 1.580, 49.43, 0, 18.03
   ff, 63.86, 1.858, 53.22, 0, 18.71
   ff_cold, 65.22, 2.012, 55.64, 0, 18.57
   ff_hot, 62.14, 1.708, 51.01, 0, 18.95
   sf, 63.73, 1.812, 51.70, 0, 18.26
   sf_cold, 65.08, 1.967, 53.83, 0, 18.07
   sf_hot, 62.14, 1.662, 49.70, 0, 18.52
   fs, 63.41, 1.780, 52.46, 0, 18.18
   fs_cold, 64.86, 1.940, 54.47, 0, 17.99
   fs_hot, 61.63, 1.621, 50.65, 0, 18.43
   ss_hot_0v84_clow, 62.25, 1.731, 45.99, 0, 18.22
   fs_hot_0v76_rlow_clow, 59.69, 1.678, 48.07, 0, 18.24
   ss_hot_0v76_rlow_chigh, 59.54, 1.422, 53.22, 0, 17.83
   tt_cold_0v76_rhigh_clow, 64.91, 2.046, 52.47, 0, 17.79
   ff_cold_0v84_rhigh_clow, 66.51, 2.177, 54.91, 0, 18.79
   ff_hot_0v84, 62.80, 1.747, 50.90, 0, 19.13
