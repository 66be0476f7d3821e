/* One flop with 2 x 2 tables, for the hold slack from Liberty. The hold template takes the
   clock's slew first, the other way round from ours. */
library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }
  lu_table_template (hold_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.3");
  }
  cell (sg13seq_tiny_1) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (hold_2x2) {
          values ("0.01, 0.02", "0.04, 0.08");
        }
        fall_constraint (hold_2x2) {
          values ("-0.02, -0.03", "-0.08, -0.10");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.2, 0.4", "0.3, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.1, 0.3", "0.2, 0.6");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
