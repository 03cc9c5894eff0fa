.. written by python3 doc/tables.py from ota3_values_schematic.csv and ota3_values.csv; do not edit

.. csv-table:: Worst value of every row
   :header: Row, Limit, Schematic, Extracted

   dc_gain, at least 55 dB, "60.71 dB, ss_hot_0v76_rlow_chigh", "60.69 dB, ss_hot_0v76_rlow_chigh"
   gbw, at least 1 MHz, "1.487 MHz, ss_hot_0v76_rlow_chigh", "1.447 MHz, ss_hot_0v76_rlow_chigh"
   phase_margin, at least 45 deg, "23.29 deg, ff_cold_0v84_rhigh_clow", "48.91 deg, ss_hot_0v84_rlow_clow"
   ringing, at most 1 mV, "0 mV, tt", "0 mV, tt"
   supply_current, at most 40 uA, "19 uA, ff_hot_0v84", "19 uA, ff_hot_0v84"
   area, at most 15000 um2, "not measured", "2010 um2, the bounding box of ota3"
   cmrr, at least 40 dB, "15.12 dB, ss_hot_0v76_rlow_chigh", "15.12 dB, ss_hot_0v76_rlow_chigh"
   psrr_plus, at least 50 dB, "59.99 dB, ss_hot_0v76_rlow_chigh", "60.03 dB, ss_hot_0v76_rlow_chigh"
   input_noise, at most 400 nV/rtHz, "212 nV/rtHz, ss_hot_0v76_rhigh_chigh", "215.8 nV/rtHz, ss_hot_0v76_rhigh_chigh"
   bulk_current, at most 4 nA, "3.334 nA, ff_hot", "3.313 nA, ff_hot"
   offset_sigma, at most 5 mV, "6.993 mV, tt, sigma of 40 samples", "7.61 mV, tt, sigma of 40 samples"
   dc_gain_input_range, at least 55 dB, "56.23 dB, fs_hot_0v76_rlow_clow, INP 0.15 V above VCM", "56.22 dB, fs_hot_0v76_rlow_clow, INP 0.15 V above VCM"
   gbw_input_range, at least 1 MHz, "1.157 MHz, ss_hot_0v76_rhigh_chigh, INP 0.15 V above VCM", "1.145 MHz, ss_hot_0v76_rhigh_chigh, INP 0.15 V above VCM"
   phase_margin_input_range, at least 45 deg, "23.29 deg, ff_cold_0v84_rhigh_clow, INP at VCM", "48.91 deg, ss_hot_0v84_rlow_clow, INP at VCM"
   ringing_input_range, at most 1 mV, "0 mV, tt, INP at VCM", "0 mV, tt, INP at VCM"
   supply_current_input_range, at most 40 uA, "19 uA, ff_hot_0v84, INP at VCM", "19 uA, ff_hot_0v84, INP at VCM"
   systematic_offset, -5 to 5 mV, "-0.03435 mV, tt", "-0.06323 mV, tt"
   phase_margin_mismatch, at least 45 deg, "50.01 deg, ss_hot_0v84_rlow_clow, sample 32", "46.53 deg, ss_hot_0v84_rlow_clow, sample 8"
   dc_gain_mismatch, at least 55 dB, "55.69 dB, fs_hot_0v76_rlow_clow, INP 0.15 V above VCM, sample 29", "55.71 dB, fs_hot_0v76_rlow_clow, INP 0.15 V above VCM, sample 30"
