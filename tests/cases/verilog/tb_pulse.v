// PULSER names the cell under test (pin CLK to P)
`timescale 1ns/1ps
module tb_pulse;
  reg CLK;
  wire P;

  `PULSER pulser (.CLK(CLK), .P(P));

  always @(CLK) $display("CLK %b %0.3f", CLK, $realtime);
  always @(P) $display("P %b %0.3f", P, $realtime);

  initial begin
    CLK = 0;
    #5 CLK = 1;
    #5 CLK = 0;
    #5 CLK = 1;
    #0.05 CLK = 0;
    #5 CLK = 1'bx;
    #5 CLK = 0;
    #5 $finish;
  end
endmodule
