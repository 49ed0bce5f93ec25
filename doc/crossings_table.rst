Crossing runs
=============

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - status
     - operating point
     - figures
   * - cmfb_loop
     - ff_low_hot
     - completed
     - source stepping
     - pm1_deg 58.5, pm2_deg 54.61, cm1_shift_mv 0.01887, cm2_shift_mv 0.1587
   * - cmfb_loop
     - ff_wcs_hot
     - completed
     - Newton
     - pm1_deg 63.16, pm2_deg 61.07, cm1_shift_mv 0.08692, cm2_shift_mv 0.1914
   * - cmfb_loop
     - ss_bcs_cold
     - completed
     - Newton
     - pm1_deg 56.03, pm2_deg 52.61, cm1_shift_mv 0.004021, cm2_shift_mv 0.005379
   * - cmfb_loop
     - ss_wcs_hot
     - completed
     - source stepping
     - pm1_deg 56.78, pm2_deg 53.7, cm1_shift_mv 0.01894, cm2_shift_mv 0.05776
   * - comparator
     - ff_low_hot
     - completed
     - Newton
     - none
   * - comparator
     - ff_wcs_hot
     - completed
     - Newton
     - none
   * - comparator
     - ss_bcs_cold
     - completed
     - Newton
     - none
   * - comparator
     - ss_wcs_hot
     - completed
     - Newton
     - none
   * - dac_taps
     - ff_low_hot
     - completed
     - gmin stepping
     - hold_margin_ps 344.8, sign_errors 0
   * - dac_taps
     - ff_wcs_hot
     - completed
     - gmin stepping
     - hold_margin_ps 287.9, sign_errors 0
   * - dac_taps
     - ss_bcs_cold
     - completed
     - gmin stepping
     - hold_margin_ps 461.7, sign_errors 0
   * - dac_taps
     - ss_wcs_hot
     - completed
     - gmin stepping
     - hold_margin_ps 561.1, sign_errors 0
   * - dctransfer
     - ff_low_hot_vin_fs_0.8
     - completed
     - gmin stepping
     - error_pct 0.3125, x1_peak_v 0.428, x2_peak_v 0.3953, op_method 1
   * - dctransfer
     - ff_wcs_hot_vin_fs_0.8
     - completed
     - Newton
     - error_pct 0.3125, x1_peak_v 0.4351, x2_peak_v 0.4699, op_method 0
   * - dctransfer
     - slow_cold_cm055_vin_fs_0.8
     - completed
     - Newton
     - error_pct 1.094, x1_peak_v 0.4906, x2_peak_v 0.6667, op_method 0
   * - dctransfer
     - ss_bcs_cold_vin_fs_0.8
     - completed
     - Newton
     - error_pct 1.094, x1_peak_v 0.5153, x2_peak_v 0.7947, op_method 0
   * - dctransfer
     - ss_wcs_hot_vin_fs_0.8
     - completed
     - Newton
     - error_pct 0.3125, x1_peak_v 0.435, x2_peak_v 0.4115, op_method 0
   * - noise
     - ff_low_hot
     - completed
     - gmin stepping
     - inband_uv 33.43
   * - noise
     - ff_wcs_hot
     - completed
     - Newton
     - inband_uv 34.17
   * - noise
     - ss_bcs_cold
     - completed
     - Newton
     - inband_uv 24.45
   * - noise
     - ss_wcs_hot
     - completed
     - Newton
     - inband_uv 35.36
   * - ota1_loop
     - ff_low_hot
     - completed
     - source stepping
     - gain_db 59.59, pm_deg 62.79
   * - ota1_loop
     - ff_wcs_hot
     - completed
     - Newton
     - gain_db 65.97, pm_deg 68.92
   * - ota1_loop
     - ss_bcs_cold
     - completed
     - Newton
     - gain_db 76.88, pm_deg 60.72
   * - ota1_loop
     - ss_wcs_hot
     - completed
     - Newton
     - gain_db 60.55, pm_deg 69.08
   * - ota2_loop
     - ff_low_hot
     - completed
     - gmin stepping
     - gain_db 55.89, pm_deg 67.69
   * - ota2_loop
     - ff_wcs_hot
     - completed
     - Newton
     - gain_db 57.94, pm_deg 70.66
   * - ota2_loop
     - ss_bcs_cold
     - completed
     - Newton
     - gain_db 76.64, pm_deg 64.74
   * - ota2_loop
     - ss_wcs_hot
     - completed
     - Newton
     - gain_db 60.38, pm_deg 73.03
   * - ota_swing
     - ff_low_hot
     - completed
     - source stepping
     - x1_range_v 0.7022, x2_range_v 0.654
   * - ota_swing
     - ff_wcs_hot
     - completed
     - Newton
     - x1_range_v 0.9941, x2_range_v 0.9378
   * - ota_swing
     - ss_bcs_cold
     - completed
     - Newton
     - x1_range_v 0.8576, x2_range_v 0.8496
   * - ota_swing
     - ss_wcs_hot
     - completed
     - source stepping
     - x1_range_v 0.6991, x2_range_v 0.669
   * - rc
     - ff_low_hot_temp_-40
     - completed
     - searches
     - error_pct 4.239, trim1_code 3, trim2_code 4
   * - rc
     - ff_low_hot_temp_125
     - completed
     - searches
     - error_pct 6.857, trim1_code 3, trim2_code 4
   * - rc
     - ff_low_hot_temp_27
     - completed
     - searches
     - error_pct 3.103, trim1_code 3, trim2_code 4
   * - rc
     - ff_wcs_hot_temp_-40
     - completed
     - searches
     - error_pct 0.583, trim1_code 1, trim2_code 1
   * - rc
     - ff_wcs_hot_temp_125
     - completed
     - searches
     - error_pct 5.382, trim1_code 1, trim2_code 1
   * - rc
     - ff_wcs_hot_temp_27
     - completed
     - searches
     - error_pct 1.765, trim1_code 1, trim2_code 1
   * - rc
     - ss_bcs_cold_temp_-40
     - completed
     - searches
     - error_pct 2.585, trim1_code 7, trim2_code 7
   * - rc
     - ss_bcs_cold_temp_125
     - completed
     - searches
     - error_pct 2.423, trim1_code 7, trim2_code 7
   * - rc
     - ss_bcs_cold_temp_27
     - completed
     - searches
     - error_pct 0.9948, trim1_code 7, trim2_code 7
   * - rc
     - ss_wcs_hot_temp_-40
     - completed
     - searches
     - error_pct 0.7584, trim1_code 1, trim2_code 1
   * - rc
     - ss_wcs_hot_temp_125
     - completed
     - searches
     - error_pct 6.097, trim1_code 1, trim2_code 1
   * - rc
     - ss_wcs_hot_temp_27
     - completed
     - searches
     - error_pct 2.346, trim1_code 1, trim2_code 1
   * - tap_sign
     - ff_low_hot
     - completed
     - source stepping
     - sign_errors 0
   * - tap_sign
     - ff_wcs_hot
     - completed
     - Newton
     - sign_errors 0
   * - tap_sign
     - ss_bcs_cold
     - completed
     - Newton
     - sign_errors 0
   * - tap_sign
     - ss_wcs_hot
     - completed
     - source stepping
     - sign_errors 0
