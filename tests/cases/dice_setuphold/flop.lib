library (flop_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  /* the typical cell, cut down to the tables that the bench reads */
  cell (zi_dicetspc_1) {
    area : 159.667;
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
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.020000, 0.300000, 3.500000" \
          );
          index_2 ( \
            "0.020000, 0.300000, 3.500000" \
          );
          values ( \
            "-0.244443, -0.270069, -0.006294", \
            "-0.261461, -0.299424, -0.035649", \
            "-1.008477, -1.046440, -0.782665" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.020000, 0.300000, 3.500000" \
          );
          index_2 ( \
            "0.020000, 0.300000, 3.500000" \
          );
          values ( \
            "0.000000, -0.025985, 0.238001", \
            "0.060454, 0.034469, 0.298455", \
            "1.116588, 1.090604, 1.288294" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ( \
            "0.020000, 0.300000, 3.500000" \
          );
          index_2 ( \
            "0.020000, 0.300000, 3.500000" \
          );
          values ( \
            "0.505389, 0.531374, 0.245389", \
            "0.539934, 0.565919, 0.279934", \
            "1.706083, 1.732068, 1.446083" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ( \
            "0.020000, 0.300000, 3.500000" \
          );
          index_2 ( \
            "0.020000, 0.300000, 3.500000" \
          );
          values ( \
            "0.059259, 0.093427, -0.170348", \
            "0.008203, 0.042372, -0.221404", \
            "-0.826697, -0.792529, -1.056304" \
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
        cell_rise (delay_5x5) {
          index_1 ( \
            "0.020000, 0.080000, 0.300000, 1.000000, 3.500000" \
          );
          index_2 ( \
            "0.002000, 0.010000, 0.030000, 0.080000, 0.200000" \
          );
          values ( \
            "0.707402, 0.874314, 1.179170, 1.868360, 3.502580", \
            "0.718398, 0.885260, 1.190230, 1.879430, 3.513600", \
            "0.733669, 0.900498, 1.205500, 1.894780, 3.528960", \
            "0.751012, 0.928289, 1.234000, 1.924020, 3.558270", \
            "0.740050, 0.911589, 1.215630, 1.907280, 3.545410" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ( \
            "0.020000, 0.080000, 0.300000, 1.000000, 3.500000" \
          );
          index_2 ( \
            "0.002000, 0.010000, 0.030000, 0.080000, 0.200000" \
          );
          values ( \
            "0.808982, 0.882102, 1.002500, 1.226370, 1.685050", \
            "0.819574, 0.892742, 1.013170, 1.237300, 1.696070", \
            "0.829234, 0.902367, 1.022850, 1.246960, 1.705750", \
            "0.798856, 0.871477, 0.993357, 1.218250, 1.677280", \
            "0.796159, 0.994848, 1.173090, 1.413640, 1.875390" \
          );
        }
      }
    }
  }
}
