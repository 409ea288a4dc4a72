library (flop_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  /* the cell as the characterisation writes it, cut down to the tables that the bench reads */
  cell (zi_dicetspc_1) {
    area : 153.014;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      max_transition : 3.5;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ( \
            "0.020000, 3.500000" \
          );
          index_2 ( \
            "0.020000, 3.500000" \
          );
          values ( \
            "0.181187, 2.648840", \
            "1.391320, 1.773608" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ( \
            "0.020000, 3.500000" \
          );
          index_2 ( \
            "0.020000, 3.500000" \
          );
          values ( \
            "0.181187, 0.648840", \
            "1.391320, 1.773608" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ( \
            "0.020000, 3.500000" \
          );
          index_2 ( \
            "0.020000, 3.500000" \
          );
          values ( \
            "0.249132, 0.246842", \
            "1.487705, 1.183235" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ( \
            "0.020000, 3.500000" \
          );
          index_2 ( \
            "0.020000, 3.500000" \
          );
          values ( \
            "-0.079806, 0.546809", \
            "-0.950875, -0.758572" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 3.5;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_transition : 3.5;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x2) {
          index_2 ( \
            "0.002000, 0.200000" \
          );
          values ( \
            "0.436114, 3.210620", \
            "0.451776, 3.226370", \
            "0.520634, 3.295330", \
            "0.713081, 3.498830", \
            "1.062780, 3.874550" \
          );
        }
        cell_fall (delay_5x2) {
          index_2 ( \
            "0.002000, 0.200000" \
          );
          values ( \
            "0.532875, 1.386420", \
            "0.546496, 1.400430", \
            "0.567731, 1.421790", \
            "0.627469, 1.510940", \
            "0.740193, 1.695000" \
          );
        }
      }
    }
  }
}
