.. written by python3 doc/tables.py from ota3_values_schematic.csv and ota3_values.csv; do not edit

.. csv-table:: Worst value of every row
   :header: Row, Limit, Schematic, Extracted

   dc_gain, at least 55 dB, "59.56 dB, ss_hot_0v76_rlow_chigh", "59.54 dB, ss_hot_0v76_rlow_chigh"
   gbw, at least 1 MHz, "1.466 MHz, ss_hot_0v76_rlow_chigh", "1.422 MHz, ss_hot_0v76_rlow_chigh"
   phase_margin, at least 45 deg, "49.07 deg, ss_hot_0v84_clow", "45.99 deg, ss_hot_0v84_clow"
   ringing, at most 1 mV, "0.0001 mV, sf", "0 mV, tt"
   supply_current, at most 40 uA, "19.13 uA, ff_hot_0v84", "19.13 uA, ff_hot_0v84"
   area, at most 15000 um2, "not measured", "2010 um2, the bounding box of ota3"
   cmrr, at least 40 dB, "15.32 dB, ss_hot_0v76_rlow_chigh", "15.31 dB, ss_hot_0v76_rlow_chigh"
   psrr_plus, at least 50 dB, "58.97 dB, ss_hot_0v76_rlow_chigh", "59.01 dB, ss_hot_0v76_rlow_chigh"
   input_noise, at most 400 nV/rtHz, "204 nV/rtHz, ss_hot_0v76_rlow_chigh", "206.1 nV/rtHz, ss_hot_0v76_rlow_chigh"
   bulk_current, at most 4 nA, "3.333 nA, ff_hot", "3.313 nA, ff_hot"
   offset_sigma, at most 5 mV, "8.043 mV, tt, sigma of 40 samples", "7.503 mV, tt, sigma of 40 samples"
   dc_gain_input_range, at least 55 dB, "55.31 dB, fs_hot_0v76_rlow_clow, INP 0.15 V above VCM", "55.29 dB, fs_hot_0v76_rlow_clow, INP 0.15 V above VCM"
   gbw_input_range, at least 1 MHz, "1.135 MHz, ss_hot_0v76_rlow_chigh, INP 0.15 V above VCM", "1.109 MHz, ss_hot_0v76_rlow_chigh, INP 0.15 V above VCM"
   phase_margin_input_range, at least 45 deg, "49.07 deg, ss_hot_0v84_clow, INP at VCM", "45.99 deg, ss_hot_0v84_clow, INP at VCM"
   ringing_input_range, at most 1 mV, "0.0001 mV, sf, INP at VCM", "0 mV, tt, INP at VCM"
   supply_current_input_range, at most 40 uA, "19.13 uA, ff_hot_0v84, INP at VCM", "19.13 uA, ff_hot_0v84, INP at VCM"
   systematic_offset, -5 to 5 mV, "-0.04014 mV, tt", "-0.06714 mV, tt"
