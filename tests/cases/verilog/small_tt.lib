/* small made-up tables for tests/test_verilog.py, not characterised */
library (lowswing_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }

  cell (lsdrv_lv_2) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ( \
            "0.11, 0.12, 0.13", \
            "0.21, 0.22, 0.23", \
            "0.31, 0.32, 0.33" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ( \
            "0.05, 0.06, 0.07", \
            "0.08, 0.09, 0.1", \
            "0.11, 0.12, 0.13" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ( \
            "0.14, 0.15, 0.16", \
            "0.24, 0.25, 0.26", \
            "0.34, 0.35, 0.36" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ( \
            "0.05, 0.06, 0.07", \
            "0.08, 0.09, 0.1", \
            "0.11, 0.12, 0.13" \
          );
        }
      }
    }
  }
  cell (lsrx_pdiff_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.071, 0.072, 0.073", \
            "0.081, 0.082, 0.083", \
            "0.091, 0.092, 0.093" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.061, 0.062, 0.063", \
            "0.066, 0.067, 0.068", \
            "0.069, 0.07, 0.071" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.031, 0.032, 0.033", \
            "0.036, 0.037, 0.038", \
            "0.039, 0.04, 0.041" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "-0.021, -0.022, -0.023", \
            "-0.026, -0.027, -0.028", \
            "-0.029, -0.03, -0.031" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ( \
            "0.41, 0.42, 0.43", \
            "0.51, 0.52, 0.53", \
            "0.61, 0.62, 0.63" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ( \
            "0.05, 0.06, 0.07", \
            "0.08, 0.09, 0.1", \
            "0.11, 0.12, 0.13" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ( \
            "0.44, 0.45, 0.46", \
            "0.54, 0.55, 0.56", \
            "0.64, 0.65, 0.66" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.001, 0.1, 1");
          values ( \
            "0.05, 0.06, 0.07", \
            "0.08, 0.09, 0.1", \
            "0.11, 0.12, 0.13" \
          );
        }
      }
    }
  }
}
