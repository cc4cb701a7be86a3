/* Composed for tests/test_setfilt_limits.py and tests/test_bench.py: the library-level slew
   settings of juxel.characterise and jx_setfilt_1's limits at A and Y, no tables. */
library (setfilt_limits) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 1.263;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (jx_setfilt_1) {
    area : 32.6592;
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.108;
    }
    pin (A) {
      direction : input;
      capacitance : 0.021;
      max_transition : 1.263;
    }
  }
}
