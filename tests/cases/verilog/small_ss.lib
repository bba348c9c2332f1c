/* small made-up tables for tests/test_verilog.py, not characterised */
library (lowswing_ss) {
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
            "0.15, 0.16, 0.17", \
            "0.18, 0.19, 0.2", \
            "0.201, 0.202, 0.203" \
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
            "0.31, 0.32, 0.33", \
            "0.34, 0.35, 0.36", \
            "0.37, 0.38, 0.39" \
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
            "0.05, 0.09, 0.12", \
            "0.06, 0.1, 0.13", \
            "0.07, 0.11, 0.14" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "0.05, 0.09, 0.12", \
            "0.06, 0.1, 0.13", \
            "0.07, 0.11, 0.14" \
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
            "-0.05, 0.01, 0.05", \
            "-0.04, 0.02, 0.06", \
            "-0.03, 0.03, 0.07" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.02, 0.2, 2");
          index_2 ("0.02, 0.2, 2");
          values ( \
            "-0.05, 0.01, 0.05", \
            "-0.04, 0.02, 0.06", \
            "-0.03, 0.03, 0.07" \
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
            "0.57, 0.58, 0.59", \
            "0.6, 0.61, 0.62", \
            "0.63, 0.64, 0.65" \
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
            "0.47, 0.48, 0.49", \
            "0.5, 0.51, 0.52", \
            "0.525, 0.53, 0.535" \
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
