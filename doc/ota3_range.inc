.. written by python3 doc/tables.py from ota3_values.csv; do not edit

.. csv-table:: INP 0.15 V above VCM
   :header: Corner, DC gain (dB), GBW (MHz), PM (deg), Ringing (mV), IDD (uA)

   tt, 60.41, 1.369, 67.43, 0, 15.34
   tt_cold, 62.21, 1.467, 70.24, 0, 15.00
   tt_hot, 58.06, 1.261, 64.84, 0, 15.71
   ss, 60.29, 1.343, 66.07, 0, 14.95
   ss_cold, 62.10, 1.446, 68.70, 0, 14.57
   ss_hot, 57.99, 1.231, 63.65, 0, 15.35
   ff, 60.53, 1.396, 68.86, 0, 15.75
   ff_cold, 62.32, 1.490, 71.82, 0, 15.45
   ff_hot, 57.84, 1.288, 66.43, 0, 16.08
   sf, 60.48, 1.375, 67.33, 0, 15.36
   sf_cold, 62.25, 1.472, 70.17, 0, 15.02
   sf_hot, 58.22, 1.271, 64.66, 0, 15.71
   fs, 60.35, 1.362, 67.55, 0, 15.33
   fs_cold, 62.19, 1.463, 70.34, 0, 14.99
   fs_hot, 57.87, 1.251, 65.09, 0, 15.70
   ss_hot_0v84_clow, 58.72, 1.361, 60.93, 0, 15.49
   fs_hot_0v76_rlow_clow, 55.61, 1.317, 61.83, 0, 15.59
   ss_hot_0v76_rlow_chigh, 55.65, 1.098, 66.00, 0, 15.23
   tt_cold_0v76_rhigh_clow, 62.33, 1.572, 68.85, 0, 14.79
   ff_cold_0v84_rhigh_clow, 63.85, 1.630, 71.91, 0, 15.61
   ff_hot_0v84, 58.52, 1.309, 66.75, 0, 16.21
