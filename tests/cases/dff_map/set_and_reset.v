// A register with both asynchronous set and reset, which the map file has no type for
module set_and_reset (
  input clk,
  input rst_n,
  input set_n,
  input d,
  output reg q
);
  always @(posedge clk or negedge rst_n or negedge set_n)
    if (!rst_n) q <= 1'b0;
    else if (!set_n) q <= 1'b1;
    else q <= d;
endmodule
