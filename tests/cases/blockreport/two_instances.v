// Two instances, one of the kit's and one of ours, for the area from LEF sizes
module two_instances (clk, d, q);
  input clk;
  input d;
  output q;

  wire \d_buf[0] ;
  wire q_n;

  /* the kit's buffer */
  sg13g2_buf_1 \input_buf[0] (.A(d), .X(\d_buf[0] ));
  sg13seq_dfsbp_1 flop (
    .CLK(clk),
    .D(\d_buf[0] ),
    .SET_B(1'b1),
    .Q(q),
    .Q_N(q_n)
  );
  assign unused = q_n;
endmodule
