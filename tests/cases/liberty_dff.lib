/* liberty_dff.lib: a made-up two-cell Liberty fragment, the test input of
   blk::liberty_tcq (tests/model.test); written for the tests, in the layout of
   the kit's NLDM files. DFFX1: CLK to QN, rise row 40 50, fall row 42 48 at
   the first input transition, so the mean of the first two loads is 45. DFFBAD:
   a fall value that is not a number. */
library (test_dff) {
  time_unit : "1ps";
  cell (DFFX1) {
    pin (CLK) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "40, 50, 60", \
            "41, 51, 61", \
            "42, 52, 62" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "42, 48, 58", \
            "43, 49, 59", \
            "44, 50, 60" \
          );
        }
      }
    }
  }
  cell (DFFBAD) {
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "40, 50, 60" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20");
          index_2 ("0.72, 1.44, 2.88");
          values ( \
            "42, abc, 58" \
          );
        }
      }
    }
  }
}
