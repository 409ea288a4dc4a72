library (zidra_probe) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08");
    index_2 ("0.002, 0.01");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.08");
    index_2 ("0.02, 0.08");
  }
  cell (zi_dicetspc_1) {
    area : 30.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ("0.070, 0.080", "0.075, 0.085");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ("0.090, 0.100", "0.095, 0.105");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ("0.010, 0.012", "0.011, 0.013");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.02, 0.08");
          values ("0.020, 0.022", "0.021, 0.023");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.002, 0.01");
          values ("0.210, 0.260", "0.230, 0.284");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.08");
          index_2 ("0.002, 0.01");
          values ("0.190, 0.230", "0.205, 0.247");
        }
      }
    }
  }
}
