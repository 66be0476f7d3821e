// An 8-bit counter with enable and asynchronous reset
module counter (
  input clk,
  input rst_n,
  input enable,
  output reg [7:0] count
);
  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= 8'd0;
    else if (enable)
      count <= count + 8'd1;
endmodule
