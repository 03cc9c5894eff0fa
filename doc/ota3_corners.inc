.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: At VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 63.78, 1.806, 54.32, 0, 18.21
   tt_cold, 65.16, 1.965, 56.07, 0, 18.03
   tt_hot, 62.13, 1.650, 52.75, 0, 18.47
   ss, 63.48, 1.748, 53.31, 0, 17.74
   ss_cold, 64.89, 1.910, 54.75, 0, 17.51
   ss_hot, 61.81, 1.588, 52.04, 0, 18.03
   ff, 64.07, 1.870, 55.40, 0, 18.72
   ff_cold, 65.41, 2.026, 57.45, 0, 18.57
   ff_hot, 62.38, 1.719, 53.56, 0, 18.95
   sf, 63.95, 1.824, 54.00, 0, 18.26
   sf_cold, 65.27, 1.980, 55.80, 0, 18.07
   sf_hot, 62.39, 1.673, 52.34, 0, 18.52
   fs, 63.63, 1.790, 54.66, 0, 18.18
   fs_cold, 65.05, 1.952, 56.35, 0, 17.99
   fs_hot, 61.87, 1.630, 53.19, 0, 18.43
   ss_hot_0v84_clow, 62.49, 1.747, 48.97, 0, 18.22
   fs_hot_0v76_rlow_clow, 59.96, 1.688, 50.91, 0, 18.24
   ss_hot_0v76_rlow_chigh, 59.82, 1.421, 55.51, 0, 17.83
   tt_cold_0v76_rhigh_clow, 65.08, 2.065, 54.68, 0, 17.79
   ff_cold_0v84_rhigh_clow, 66.68, 2.200, 56.88, 0, 18.79
   ff_hot_0v84, 63.04, 1.759, 53.47, 0, 19.13
