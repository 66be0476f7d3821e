library (verilog_no_ff) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (test_buf_1) {
    area : 5.4;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
}
