library (sg13g2_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (sg13g2_dfrbp_1) {
    leakage_power () {
      value : 567;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.34, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.35, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.36, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
            "0.29, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
            "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.34, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326", \
            "0.33, 0.331, 0.332, 0.333, 0.334, 0.335, 0.336", \
            "0.34, 0.341, 0.342, 0.343, 0.344, 0.345, 0.346", \
            "0.35, 0.351, 0.352, 0.353, 0.354, 0.355, 0.356", \
            "0.36, 0.361, 0.362, 0.363, 0.364, 0.365, 0.366", \
            "0.37, 0.371, 0.372, 0.373, 0.374, 0.375, 0.376", \
            "0.38, 0.381, 0.382, 0.383, 0.384, 0.385, 0.386" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.26, 0.261, 0.262, 0.263, 0.264, 0.265, 0.266", \
            "0.27, 0.271, 0.272, 0.273, 0.274, 0.275, 0.276", \
            "0.28, 0.281, 0.282, 0.283, 0.284, 0.285, 0.286", \
            "0.29, 0.291, 0.292, 0.293, 0.294, 0.295, 0.296", \
            "0.3, 0.301, 0.302, 0.303, 0.304, 0.305, 0.306", \
            "0.31, 0.311, 0.312, 0.313, 0.314, 0.315, 0.316", \
            "0.32, 0.321, 0.322, 0.323, 0.324, 0.325, 0.326" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.19, 0.191, 0.192, 0.193", \
            "0.2, 0.201, 0.202, 0.203", \
            "0.21, 0.211, 0.212, 0.213", \
            "0.22, 0.221, 0.222, 0.223" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.17, 0.171, 0.172, 0.173", \
            "0.18, 0.181, 0.182, 0.183", \
            "0.19, 0.191, 0.192, 0.193", \
            "0.2, 0.201, 0.202, 0.203" \
          );
        }
      }
    }
  }
}
