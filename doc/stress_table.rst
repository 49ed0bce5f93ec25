Stress runs
===========

.. list-table::
   :header-rows: 1

   * - bench
     - run
     - status
     - operating point
     - figures
   * - dctransfer
     - slow_cold_vin_fs_-0.26
     - completed
     - Newton
     - error_pct 1, offset_corrected_pct 0.3802, x1_peak_v 0.1657, x2_peak_v 0.2174, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_-0.62
     - completed
     - Newton
     - error_pct 0.2812, offset_corrected_pct 0.7874, x1_peak_v 0.368, x2_peak_v 0.4043, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.1
     - completed
     - Newton
     - error_pct 0.625, offset_corrected_pct -0.05363, x1_peak_v 0.1824, x2_peak_v 0.2215, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.46
     - completed
     - Newton
     - error_pct 0.6875, offset_corrected_pct -0.4688, x1_peak_v 0.3237, x2_peak_v 0.3255, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_-0.7
     - completed
     - Newton
     - error_pct 1.25, offset_corrected_pct 0.9025, x1_peak_v 0.3897, x2_peak_v 0.399, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_-0.7_sample_40001
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct 0.8321, x1_peak_v 0.4231, x2_peak_v 0.5067, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_-0.7_sample_40002
     - completed
     - Newton
     - error_pct 1.25, offset_corrected_pct 1.001, x1_peak_v 0.3672, x2_peak_v 0.3448, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.7
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct -0.7649, x1_peak_v 0.4409, x2_peak_v 0.4905, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.7_sample_40001
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct -0.8255, x1_peak_v 0.4427, x2_peak_v 0.4966, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.7_sample_40002
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct -0.6038, x1_peak_v 0.4431, x2_peak_v 0.5222, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.08
     - completed
     - Newton
     - error_pct 0.1875, offset_corrected_pct -0.02269, x1_peak_v 0.1284, x2_peak_v 0.1957, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.44
     - completed
     - Newton
     - error_pct 0.25, offset_corrected_pct -0.08067, x1_peak_v 0.276, x2_peak_v 0.3217, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.28
     - completed
     - Newton
     - error_pct 0.125, offset_corrected_pct 0.03929, x1_peak_v 0.236, x2_peak_v 0.2404, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.64
     - completed
     - Newton
     - error_pct 0.0625, offset_corrected_pct 0.1013, x1_peak_v 0.3766, x2_peak_v 0.3433, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.8
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct 0.03832, x1_peak_v 0.4752, x2_peak_v 0.6756, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.8_sample_30001
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct 0.05787, x1_peak_v 0.4249, x2_peak_v 0.4533, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.8_sample_30002
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct -0.3908, x1_peak_v 0.4353, x2_peak_v 0.4785, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.8
     - completed
     - Newton
     - error_pct 0.3125, offset_corrected_pct 0.04452, x1_peak_v 0.4471, x2_peak_v 0.5122, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.8_sample_30001
     - completed
     - Newton
     - error_pct 0.3125, offset_corrected_pct 0.1641, x1_peak_v 0.4479, x2_peak_v 0.4879, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.8_sample_30002
     - completed
     - Newton
     - error_pct 0.3125, offset_corrected_pct -0.2008, x1_peak_v 0.4439, x2_peak_v 0.4708, tap_errors 0, op_method 0
