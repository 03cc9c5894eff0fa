.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: Stretch rows
   :header: Corner, CMRR (dB), PSRR+ (dB), Noise at 1 MHz (nV/rtHz), INP current (nA)

   tt, 18.15, 63.56, 177.4, 0.0307
   tt_cold, 19.28, 64.55, 164.7, 0.000198
   tt_hot, 16.64, 62.43, 187.2, 3.1
   ss, 18.11, 62.34, 183.6, 0.0285
   ss_cold, 19.23, 63.35, 169.8, 0.000184
   ss_hot, 16.62, 61.17, 195.2, 2.9
   ff, 18.18, 64.85, 170.8, 0.0332
   ff_cold, 19.32, 65.77, 159.3, 0.000214
   ff_hot, 16.62, 63.77, 178.8, 3.33
   sf, 18.16, 64.21, 174.6, 0.0319
   sf_cold, 19.29, 65.11, 162.6, 0.000205
   sf_hot, 16.66, 63.23, 183.3, 3.21
   fs, 18.14, 63.00, 180.0, 0.0296
   fs_cold, 19.29, 64.07, 166.7, 0.00019
   fs_hot, 16.61, 61.72, 190.9, 3
   ss_hot_0v84_clow, 16.69, 62.16, 188.2, 2.9
   fs_hot_0v76_rlow_clow, 15.36, 59.64, 195.7, 3
   ss_hot_0v76_rlow_chigh, 15.32, 58.97, 203.8, 2.91
   tt_cold_0v76_rhigh_clow, 19.79, 64.00, 167.3, 0.000198
   ff_cold_0v84_rhigh_clow, 20.02, 67.39, 154.7, 0.000213
   ff_hot_0v84, 16.68, 64.78, 173.5, 3.33
