.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: Stretch rows
   :header: Corner, CMRR (dB), PSRR+ (dB), Noise at 1 MHz (nV/rtHz), INP current (nA)

   tt, 18.14, 63.45, 179.4, 0.0305
   tt_cold, 19.27, 64.43, 166.5, 0.000196
   tt_hot, 16.63, 62.35, 189.5, 3.08
   ss, 18.10, 62.29, 185.8, 0.0283
   ss_cold, 19.22, 63.31, 171.6, 0.000182
   ss_hot, 16.61, 61.13, 197.6, 2.89
   ff, 18.17, 64.67, 172.7, 0.033
   ff_cold, 19.31, 65.57, 161.0, 0.000213
   ff_hot, 16.62, 63.64, 180.9, 3.31
   sf, 18.15, 64.09, 176.6, 0.0317
   sf_cold, 19.28, 64.99, 164.4, 0.000204
   sf_hot, 16.66, 63.14, 185.6, 3.2
   fs, 18.13, 62.90, 182.1, 0.0294
   fs_cold, 19.28, 63.96, 168.5, 0.000188
   fs_hot, 16.61, 61.66, 193.2, 2.98
   ss_hot_0v84_clow, 16.69, 62.10, 190.3, 2.88
   fs_hot_0v76_rlow_clow, 15.36, 59.67, 197.5, 2.98
   ss_hot_0v76_rlow_chigh, 15.31, 59.01, 206.1, 2.89
   tt_cold_0v76_rhigh_clow, 19.78, 63.92, 169.2, 0.000196
   ff_cold_0v84_rhigh_clow, 20.01, 67.04, 156.5, 0.000213
   ff_hot_0v84, 16.67, 64.61, 175.6, 3.31
