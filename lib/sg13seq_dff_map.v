// Yosys flip-flop map of sg13seq beside sg13g2_stdcell, for the flow's DFF_MAP_FILE
//
// The flow legalises every register to the types below before it maps them, so a
// negative clock, enable or reset comes with an inverter, and a synchronous reset or
// set becomes logic in front of the data pin. A register with both asynchronous set
// and reset has no type here and stops the synthesis.

// enable and active-low reset
module $_DFFE_PN0P_ (input C, input R, input E, input D, output Q);
  sg13seq_edfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .E(E), .RESET_B(R), .Q(Q), .Q_N());
endmodule

// enable
module $_DFFE_PP_ (input C, input E, input D, output Q);
  sg13seq_edfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .E(E), .RESET_B(1'b1), .Q(Q), .Q_N());
endmodule

// active-low set
module $_DFF_PN1_ (input C, input R, input D, output Q);
  sg13seq_dfsbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .SET_B(R), .Q(Q), .Q_N());
endmodule

// enable and active-low set: the library has no such cell yet, so the enable is a mux
// in front of sg13seq_dfsbp_1
module $_DFFE_PN1P_ (input C, input R, input E, input D, output Q);
  wire next;
  \$_MUX_ enable_mux (.A(Q), .B(D), .S(E), .Y(next));
  sg13seq_dfsbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(next), .SET_B(R), .Q(Q), .Q_N());
endmodule

// active-low reset, and no reset at all, on the kit's own flop
module $_DFF_PN0_ (input C, input R, input D, output Q);
  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q), .Q_N());
endmodule

module $_DFF_P_ (input C, input D, output Q);
  sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(1'b1), .Q(Q), .Q_N());
endmodule
