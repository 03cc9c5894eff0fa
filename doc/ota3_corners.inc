.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: At VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 63.58, 1.879, 54.74, 0, 18.21
   tt_cold, 64.98, 2.042, 56.98, 0, 18.03
   tt_hot, 61.90, 1.718, 52.63, 0, 18.47
   ss, 63.29, 1.820, 53.70, 0, 17.74
   ss_cold, 64.72, 1.986, 55.62, 0, 17.51
   ss_hot, 61.59, 1.654, 51.92, 0, 18.03
   ff, 63.88, 1.945, 55.85, 0, 18.72
   ff_cold, 65.24, 2.104, 58.42, 0, 18.57
   ff_hot, 62.16, 1.789, 53.43, 0, 18.95
   sf, 63.75, 1.898, 54.38, 0, 18.26
   sf_cold, 65.10, 2.058, 56.68, 0, 18.07
   sf_hot, 62.16, 1.741, 52.17, 0, 18.52
   fs, 63.43, 1.862, 55.12, 0, 18.18
   fs_cold, 64.88, 2.028, 57.30, 0, 17.99
   fs_hot, 61.65, 1.697, 53.10, 0, 18.43
   ss_hot_0v84_clow, 62.26, 1.819, 48.74, 0, 18.22
   fs_hot_0v76_rlow_clow, 59.70, 1.758, 50.53, 0, 18.24
   ss_hot_0v76_rlow_chigh, 59.56, 1.481, 55.27, 0, 17.83
   tt_cold_0v76_rhigh_clow, 64.93, 2.146, 55.81, 0, 17.79
   ff_cold_0v84_rhigh_clow, 66.53, 2.284, 58.14, 0, 18.79
   ff_hot_0v84, 62.82, 1.830, 53.32, 0, 19.13
