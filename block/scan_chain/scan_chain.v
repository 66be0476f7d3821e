// Scan chain block: an 8-bit counter with enable, its control, and a 12-flop scan chain that captures both
module scan_chain (
  input  clk,
  input  rst_n,
  input  set_n,
  input  count_en,
  input  scan_en,
  input  scan_in,
  output scan_out,
  output tc,
  output [7:0] count
);

  wire count_n0;
  wire carry2, carry3, carry4, carry5, carry6, carry7;
  wire next1, next2, next3, next4, next5, next6, next7;
  wire all_ones, wrap;
  wire sync0, sync1, enable;
  wire chain0, chain1, chain2, chain3, chain4, chain5, chain6, chain7, chain8, chain9, chain10;

  // counter
  sg13seq_edfrbp_1 count_reg0 (
    .CLK(clk),
    .D(count_n0),
    .E(enable),
    .RESET_B(rst_n),
    .Q(count[0]),
    .Q_N(count_n0)
  );
  sg13g2_xor2_1 sum1 (.A(count[1]), .B(count[0]), .X(next1));
  sg13seq_edfrbp_1 count_reg1 (
    .CLK(clk),
    .D(next1),
    .E(enable),
    .RESET_B(rst_n),
    .Q(count[1]),
    .Q_N()
  );
  sg13g2_xor2_1 sum2 (.A(count[2]), .B(carry2), .X(next2));
  sg13seq_edfrbp_1 count_reg2 (
    .CLK(clk),
    .D(next2),
    .E(enable),
    .RESET_B(rst_n),
    .Q(count[2]),
    .Q_N()
  );
  sg13g2_xor2_1 sum3 (.A(count[3]), .B(carry3), .X(next3));
  sg13seq_edfrbp_1 count_reg3 (
    .CLK(clk),
    .D(next3),
    .E(enable),
    .RESET_B(rst_n),
    .Q(count[3]),
    .Q_N()
  );
  sg13g2_xor2_1 sum4 (.A(count[4]), .B(carry4), .X(next4));
  sg13seq_edfrbp_1 count_reg4 (
    .CLK(clk),
    .D(next4),
    .E(enable),
    .RESET_B(rst_n),
    .Q(count[4]),
    .Q_N()
  );
  sg13g2_xor2_1 sum5 (.A(count[5]), .B(carry5), .X(next5));
  sg13seq_edfrbp_1 count_reg5 (
    .CLK(clk),
    .D(next5),
    .E(enable),
    .RESET_B(rst_n),
    .Q(count[5]),
    .Q_N()
  );
  sg13g2_xor2_1 sum6 (.A(count[6]), .B(carry6), .X(next6));
  sg13seq_edfrbp_1 count_reg6 (
    .CLK(clk),
    .D(next6),
    .E(enable),
    .RESET_B(rst_n),
    .Q(count[6]),
    .Q_N()
  );
  sg13g2_xor2_1 sum7 (.A(count[7]), .B(carry7), .X(next7));
  sg13seq_edfrbp_1 count_reg7 (
    .CLK(clk),
    .D(next7),
    .E(enable),
    .RESET_B(rst_n),
    .Q(count[7]),
    .Q_N()
  );

  // ripple carry
  sg13g2_and2_1 carry_gate2 (.A(count[0]), .B(count[1]), .X(carry2));
  sg13g2_and2_1 carry_gate3 (.A(carry2), .B(count[2]), .X(carry3));
  sg13g2_and2_1 carry_gate4 (.A(carry3), .B(count[3]), .X(carry4));
  sg13g2_and2_1 carry_gate5 (.A(carry4), .B(count[4]), .X(carry5));
  sg13g2_and2_1 carry_gate6 (.A(carry5), .B(count[5]), .X(carry6));
  sg13g2_and2_1 carry_gate7 (.A(carry6), .B(count[6]), .X(carry7));

  // terminal count
  sg13g2_and2_1 all_ones_gate (.A(carry7), .B(count[7]), .X(all_ones));
  sg13g2_and2_1 wrap_gate (.A(all_ones), .B(enable), .X(wrap));

  // control: a three-stage enable synchroniser and the terminal count register
  sg13seq_dfsbp_1 sync_reg0 (
    .CLK(clk),
    .D(count_en),
    .SET_B(set_n),
    .Q(sync0),
    .Q_N()
  );
  sg13seq_dfsbp_1 sync_reg1 (
    .CLK(clk),
    .D(sync0),
    .SET_B(set_n),
    .Q(sync1),
    .Q_N()
  );
  sg13seq_dfsbp_1 sync_reg2 (
    .CLK(clk),
    .D(sync1),
    .SET_B(set_n),
    .Q(enable),
    .Q_N()
  );
  sg13seq_dfsbp_1 tc_reg (
    .CLK(clk),
    .D(wrap),
    .SET_B(set_n),
    .Q(tc),
    .Q_N()
  );

  // scan chain from scan_in to scan_out, capturing the counter and its control
  sg13seq_sdfsbp_1 link0 (
    .CLK(clk),
    .D(count[0]),
    .SCD(scan_in),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain0),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link1 (
    .CLK(clk),
    .D(count[1]),
    .SCD(chain0),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain1),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link2 (
    .CLK(clk),
    .D(count[2]),
    .SCD(chain1),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain2),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link3 (
    .CLK(clk),
    .D(count[3]),
    .SCD(chain2),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain3),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link4 (
    .CLK(clk),
    .D(count[4]),
    .SCD(chain3),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain4),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link5 (
    .CLK(clk),
    .D(count[5]),
    .SCD(chain4),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain5),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link6 (
    .CLK(clk),
    .D(count[6]),
    .SCD(chain5),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain6),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link7 (
    .CLK(clk),
    .D(count[7]),
    .SCD(chain6),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain7),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link8 (
    .CLK(clk),
    .D(sync0),
    .SCD(chain7),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain8),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link9 (
    .CLK(clk),
    .D(sync1),
    .SCD(chain8),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain9),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link10 (
    .CLK(clk),
    .D(enable),
    .SCD(chain9),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(chain10),
    .Q_N()
  );
  sg13seq_sdfsbp_1 link11 (
    .CLK(clk),
    .D(tc),
    .SCD(chain10),
    .SCE(scan_en),
    .SET_B(set_n),
    .Q(scan_out),
    .Q_N()
  );

endmodule
