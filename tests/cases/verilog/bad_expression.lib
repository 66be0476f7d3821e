library (verilog_bad_expression) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (test_dfrbp_1) {
    area : 50.0;
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D&&RESET_B";
      clear : "!RESET_B";
    }
  }
}
