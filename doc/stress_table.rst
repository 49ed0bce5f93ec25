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
     - error_pct 1, offset_corrected_pct 0.3802, x1_peak_v 0.1658, x2_peak_v 0.2174, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_-0.62
     - completed
     - Newton
     - error_pct 0.2812, offset_corrected_pct 0.7877, x1_peak_v 0.3678, x2_peak_v 0.4043, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.1
     - completed
     - Newton
     - error_pct 0.625, offset_corrected_pct -0.05363, x1_peak_v 0.1825, x2_peak_v 0.2215, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.46
     - completed
     - Newton
     - error_pct 0.6875, offset_corrected_pct -0.4687, x1_peak_v 0.3236, x2_peak_v 0.3255, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_-0.7
     - completed
     - Newton
     - error_pct 1.25, offset_corrected_pct 0.8971, x1_peak_v 0.3896, x2_peak_v 0.3994, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_-0.7_sample_40001
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct 0.8318, x1_peak_v 0.423, x2_peak_v 0.5068, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_-0.7_sample_40002
     - completed
     - Newton
     - error_pct 1.25, offset_corrected_pct 1.001, x1_peak_v 0.3671, x2_peak_v 0.3447, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.7
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct -0.7651, x1_peak_v 0.4411, x2_peak_v 0.4905, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.7_sample_40001
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct -0.8256, x1_peak_v 0.4428, x2_peak_v 0.4967, tap_errors 0, op_method 0
   * - dctransfer
     - slow_cold_vin_fs_0.7_sample_40002
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct -0.6038, x1_peak_v 0.4427, x2_peak_v 0.5223, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.08
     - completed
     - Newton
     - error_pct 0.1875, offset_corrected_pct -0.02263, x1_peak_v 0.1284, x2_peak_v 0.1957, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.44
     - completed
     - Newton
     - error_pct 0.5312, offset_corrected_pct -0.1065, x1_peak_v 0.278, x2_peak_v 0.3257, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.28
     - stopped: doAnalyses: TRAN:  Timestep too small; time = 4.9375e-06, timestep = 2.5e-21: trouble with
     - Newton
     - none
   * - dctransfer
     - tt_vin_fs_0.64
     - completed
     - Newton
     - error_pct 0.0625, offset_corrected_pct 0.101, x1_peak_v 0.3767, x2_peak_v 0.3433, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.8
     - stopped: doAnalyses: TRAN:  Timestep too small; time = 3.0625e-06, timestep = 2.5e-21: trouble with
     - Newton
     - none
   * - dctransfer
     - tt_vin_fs_-0.8_sample_30001
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct 0.05826, x1_peak_v 0.4251, x2_peak_v 0.4533, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_-0.8_sample_30002
     - completed
     - Newton
     - error_pct 0.4688, offset_corrected_pct -0.3908, x1_peak_v 0.4351, x2_peak_v 0.4788, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.8
     - completed
     - Newton
     - error_pct 0.3125, offset_corrected_pct 0.04409, x1_peak_v 0.4472, x2_peak_v 0.5125, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.8_sample_30001
     - completed
     - Newton
     - error_pct 0.3125, offset_corrected_pct 0.1639, x1_peak_v 0.448, x2_peak_v 0.4879, tap_errors 0, op_method 0
   * - dctransfer
     - tt_vin_fs_0.8_sample_30002
     - completed
     - Newton
     - error_pct 0.3125, offset_corrected_pct -0.2008, x1_peak_v 0.4441, x2_peak_v 0.4708, tap_errors 0, op_method 0
