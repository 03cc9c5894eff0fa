.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: Stretch rows
   :header: Corner, CMRR (dB), PSRR+ (dB), Noise at 1 MHz (nV/rtHz), INP current (nA)

   tt, 18.08, 64.59, 184.4, 0.0305
   tt_cold, 19.23, 65.47, 170.5, 0.000196
   tt_hot, 16.54, 63.58, 195.6, 3.08
   ss, 18.02, 63.37, 191.1, 0.0283
   ss_cold, 19.15, 64.28, 175.8, 0.000182
   ss_hot, 16.50, 62.30, 204.1, 2.89
   ff, 18.12, 65.84, 177.4, 0.033
   ff_cold, 19.28, 66.65, 164.8, 0.000213
   ff_hot, 16.55, 64.90, 186.6, 3.31
   sf, 18.08, 65.23, 181.5, 0.0317
   sf_cold, 19.22, 66.03, 168.3, 0.000204
   sf_hot, 16.56, 64.37, 191.6, 3.19
   fs, 18.08, 64.04, 187.2, 0.0294
   fs_cold, 19.23, 65.00, 172.5, 0.000188
   fs_hot, 16.52, 62.87, 199.4, 2.98
   ss_hot_0v84_clow, 16.59, 63.32, 195.1, 2.88
   ss_hot_0v84_rlow_clow, 15.28, 62.22, 195.9, 2.88
   fs_hot_0v76_rlow_clow, 15.19, 60.77, 201.5, 2.98
   ss_hot_0v76_rhigh_chigh, 17.28, 61.88, 215.8, 2.89
   ss_hot_0v76_rlow_chigh, 15.12, 60.03, 213.3, 2.89
   tt_cold_0v76_rhigh_clow, 19.77, 64.93, 172.9, 0.000196
   ff_cold_0v84_rhigh_clow, 20.04, 68.19, 159.7, 0.000213
   ff_hot_0v84, 16.61, 65.90, 181.1, 3.31
