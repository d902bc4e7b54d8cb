// FLOP names the cell under test (pins CLK, D, RESET_B and Q)
`timescale 1ns/1ps
module tb_flop;
  reg CLK, D, RESET_B;
  wire Q;

  `FLOP flop (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));

  always @(Q) $display("Q %b %0.3f", Q, $realtime);

  initial begin
    CLK = 0;
    D = 1;
    RESET_B = 0;
    #5 RESET_B = 1;
    #5 CLK = 1;
    #5 CLK = 0;
    D = 0;
    #5 CLK = 1;
    #2 D = 1;
    #3 CLK = 0;
    #5 CLK = 1;
    #2 D = 0;
    #3 RESET_B = 0;
    #5 CLK = 0;
    D = 1;
    #5 CLK = 1;
    #5 $finish;
  end
endmodule
