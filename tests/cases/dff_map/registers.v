// One group of registers of each kind that the map file takes, each group of its own size
module registers (
  input clk,
  input rst_n,
  input set_n,
  input enable,
  input [20:0] d,
  output reg [2:0] enable_reset,
  output reg [1:0] enable_only,
  output reg [3:0] set_only,
  output reg enable_set,
  output reg [4:0] reset_only,
  output reg [5:0] plain
);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) enable_reset <= 3'd0;
    else if (enable) enable_reset <= d[2:0];

  always @(posedge clk)
    if (enable) enable_only <= d[4:3];

  always @(posedge clk or negedge set_n)
    if (!set_n) set_only <= 4'hf;
    else set_only <= d[8:5];

  always @(posedge clk or negedge set_n)
    if (!set_n) enable_set <= 1'b1;
    else if (enable) enable_set <= d[9];

  always @(posedge clk or negedge rst_n)
    if (!rst_n) reset_only <= 5'd0;
    else reset_only <= d[14:10];

  always @(posedge clk)
    plain <= d[20:15];
endmodule
