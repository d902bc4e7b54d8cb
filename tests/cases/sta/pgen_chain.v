module pgen_chain (clk, d, q);
  input clk, d;
  output q;
  wire p, first_q, upper_q, lower_q;

  obp_pgen_1 pulser (.CLK(clk), .P(p));
  sg13g2_dfrbpq_1 first (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(first_q));
  sg13g2_dlhrq_1 upper (.GATE(p), .D(first_q), .RESET_B(1'b1), .Q(upper_q));
  sg13g2_dlhrq_1 lower (.GATE(p), .D(upper_q), .RESET_B(1'b1), .Q(lower_q));
  sg13g2_dfrbpq_1 last (.CLK(clk), .D(lower_q), .RESET_B(1'b1), .Q(q));
endmodule
