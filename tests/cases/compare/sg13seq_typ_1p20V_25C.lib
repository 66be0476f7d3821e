library (sg13seq_typ_1p20V_25C) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  cell (sg13seq_dfsbp_1) {
    leakage_power () {
      value : 400;
    }
    leakage_power () {
      value : 500;
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.48, 0.481, 0.482, 0.483, 0.484, 0.485, 0.486", \
            "0.49, 0.491, 0.492, 0.493, 0.494, 0.495, 0.496", \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546" \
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
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566", \
            "0.57, 0.571, 0.572, 0.573, 0.574, 0.575, 0.576", \
            "0.58, 0.581, 0.582, 0.583, 0.584, 0.585, 0.586" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.46, 0.461, 0.462, 0.463, 0.464, 0.465, 0.466", \
            "0.47, 0.471, 0.472, 0.473, 0.474, 0.475, 0.476", \
            "0.48, 0.481, 0.482, 0.483, 0.484, 0.485, 0.486", \
            "0.49, 0.491, 0.492, 0.493, 0.494, 0.495, 0.496", \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.511, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0032;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.15, 0.151, 0.152, 0.153", \
            "0.16, 0.161, 0.162, 0.163", \
            "0.17, 0.171, 0.172, 0.173", \
            "0.18, 0.181, 0.182, 0.183" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.14, 0.141, 0.142, 0.143", \
            "0.15, 0.151, 0.152, 0.153", \
            "0.16, 0.161, 0.162, 0.163", \
            "0.17, 0.171, 0.172, 0.173" \
          );
        }
      }
    }
  }
}
