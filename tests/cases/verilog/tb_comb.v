// BUFFER and INVERTER name the cells under test (pins A to X, and A to Y)
`timescale 1ns/1ps
module tb_comb;
  reg A;
  wire X, Y;

  `BUFFER buffer (.A(A), .X(X));
  `INVERTER inverter (.A(A), .Y(Y));

  always @(A) $display("A %b %0.3f", A, $realtime);
  always @(X) $display("X %b %0.3f", X, $realtime);
  always @(Y) $display("Y %b %0.3f", Y, $realtime);

  initial begin
    A = 0;
    #5 A = 1;
    #5 A = 0;
    #5 A = 1'bx;
    #5 A = 1;
    #5 $finish;
  end
endmodule
