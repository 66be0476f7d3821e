// Shift and count bench of the scan chain block, for its source or its routed netlist
`timescale 1ns/1ps
module scan_chain_tb;

  // the constraint's clock period; inputs change on the falling edge
  localparam real PERIOD = 5.0;
  localparam LENGTH = 12;
  localparam [23:0] PATTERN = 24'b1011_0011_1000_1111_0101_0010;

  reg clk = 1'b0;
  reg rst_n = 1'b1;
  reg set_n = 1'b1;
  reg count_en = 1'b0;
  reg scan_en = 1'b0;
  reg scan_in = 1'b0;
  wire scan_out, tc;
  wire [7:0] count;

  integer checks = 0;
  integer failures = 0;
  integer cycle, k;
  reg [7:0] expected;
  reg [LENGTH - 1:0] captured;

  scan_chain dut (
    .clk(clk), .rst_n(rst_n), .set_n(set_n), .count_en(count_en),
    .scan_en(scan_en), .scan_in(scan_in), .scan_out(scan_out), .tc(tc), .count(count)
  );

  task check(input condition, input [8 * 64 - 1:0] what);
    begin
      checks = checks + 1;
      if (condition !== 1'b1) begin
        failures = failures + 1;
        $display("scan_chain_tb: FAIL at %0.1f ns: %0s (count %b, tc %b, scan_out %b)",
                 $realtime, what, count, tc, scan_out);
      end
    end
  endtask

  // one clock period, from just after a falling edge to just after the next one
  task tick;
    begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #0.01;
    end
  endtask

  initial begin
    // asynchronous set and reset from power-up, without a clock edge
    #1 rst_n = 1'b0;
    #2 check(count === 8'h00, "RESET_B clears the counter at once");
    set_n = 1'b0;
    #2 check(tc === 1'b1 && scan_out === 1'b1, "SET_B sets control and chain at once");
    #1 rst_n = 1'b1;
    set_n = 1'b1;
    count_en = 1'b1;

    // counting while enabled; set left the synchroniser enabled
    expected = 8'h00;
    for (cycle = 0; cycle < 20; cycle = cycle + 1) begin
      tick;
      expected = expected + 1;
      check(count === expected, "counts while enabled");
    end

    // disabled: three edges through the synchroniser, then the count holds
    count_en = 1'b0;
    for (cycle = 0; cycle < 3; cycle = cycle + 1) begin
      tick;
      expected = expected + 1;
      check(count === expected, "counts through the synchroniser's latency");
    end
    for (cycle = 0; cycle < 10; cycle = cycle + 1) begin
      tick;
      check(count === expected, "holds while disabled");
    end

    // enabled again, up to the wrap and its terminal count
    count_en = 1'b1;
    for (cycle = 0; cycle < 3; cycle = cycle + 1) begin
      tick;
      check(count === expected, "holds through the synchroniser's latency");
    end
    while (expected != 8'hff) begin
      tick;
      expected = expected + 1;
      check(count === expected, "counts while enabled");
      check(tc === 1'b0, "terminal count stays low before the wrap");
    end
    tick;
    check(count === 8'h00 && tc === 1'b1, "wraps to 0 with the terminal count");
    tick;
    check(count === 8'h01 && tc === 1'b0, "terminal count lasts one cycle");

    // reset and set in mid-count, each checked 0.9 ns later, before the next rising edge
    for (cycle = 0; cycle < 4; cycle = cycle + 1) tick;
    check(count === 8'h05, "counts after the wrap");
    #0.3 rst_n = 1'b0;
    #0.9 check(count === 8'h00, "RESET_B clears the counter between edges");
    set_n = 1'b0;
    #0.9 check(tc === 1'b1 && scan_out === 1'b1, "SET_B sets control and chain between edges");
    #0.39 clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #0.01 check(count === 8'h00 && tc === 1'b1, "reset and set hold through a clock edge");
    rst_n = 1'b1;
    set_n = 1'b1;

    // stop the counter at a known value, then capture it into the chain
    for (cycle = 0; cycle < 9; cycle = cycle + 1) tick;
    count_en = 1'b0;
    for (cycle = 0; cycle < 6; cycle = cycle + 1) tick;
    expected = count;
    check(expected === 8'h0c, "stops at 12");
    tick;
    check(count === expected, "holds through the capture");

    // shift the capture out: tc first, count[0] last
    scan_en = 1'b1;
    for (k = LENGTH - 1; k >= 0; k = k - 1) begin
      captured[k] = scan_out;
      tick;
    end
    check(captured === {4'b0000, expected}, "captures tc, enable, sync1, sync0 and the count");

    // shift the pattern through, and read it back after the chain's length
    for (k = 0; k < 24 + LENGTH; k = k + 1) begin
      scan_in = k < 24 ? PATTERN[k] : 1'b0;
      tick;
      if (k >= LENGTH - 1 && k - (LENGTH - 1) < 24)
        check(scan_out === PATTERN[k - (LENGTH - 1)], "shifts the pattern to scan_out");
    end
    scan_en = 1'b0;

    if (failures == 0)
      $display("scan_chain_tb: PASS, %0d checks", checks);
    else
      $display("scan_chain_tb: FAIL, %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
