.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: Stretch rows
   :header: Corner, CMRR (dB), PSRR+ (dB), Noise at 1 MHz (nV/rtHz), INP current (nA)

   tt, 18.33, 63.73, 176.4, 0.0307
   tt_cold, 19.45, 64.70, 164.0, 0.000198
   tt_hot, 16.85, 62.62, 186.0, 3.1
   ss, 18.29, 62.51, 182.6, 0.0285
   ss_cold, 19.40, 63.50, 169.0, 0.000184
   ss_hot, 16.83, 61.36, 193.9, 2.9
   ff, 18.36, 65.02, 169.9, 0.0332
   ff_cold, 19.48, 65.92, 158.6, 0.000214
   ff_hot, 16.83, 63.96, 177.7, 3.33
   sf, 18.34, 64.38, 173.6, 0.0319
   sf_cold, 19.45, 65.26, 161.9, 0.000206
   sf_hot, 16.87, 63.42, 182.2, 3.21
   fs, 18.32, 63.17, 179.1, 0.0296
   fs_cold, 19.45, 64.22, 166.0, 0.00019
   fs_hot, 16.82, 61.91, 189.6, 3
   ss_hot_0v84_clow, 16.91, 62.36, 187.0, 2.9
   fs_hot_0v76_rlow_clow, 15.60, 59.86, 194.4, 3
   ss_hot_0v76_rlow_chigh, 15.56, 59.18, 202.2, 2.91
   tt_cold_0v76_rhigh_clow, 19.93, 64.13, 166.6, 0.000198
   ff_cold_0v84_rhigh_clow, 20.16, 67.52, 154.1, 0.000214
   ff_hot_0v84, 16.88, 64.97, 172.4, 3.33
