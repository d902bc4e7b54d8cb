// written by obpulse.verilog from the Liberty library obp_typ_1p20V_25C
// specify values from Liberty tables are entries, not interpolated, at input slew 0.0186 ns
// (the least in the library) and at each table's load index nearest 0.0234 pF (here 0.0234 pF)
// timing checks take the same slew on both pins
// ports are inputs first, unlike the kit's models, so cells are connected by name
`timescale 1ns/1ps

`celldefine
module obp_dly_1 (A, X);
  input A;
  output X;

  buf (X, A);

  specify
    (A => X) = (0.394883, 0.382065);
  endspecify
endmodule
`endcelldefine

`celldefine
module obp_pgen_1 (CLK, P);
  input CLK;
  output P;
  reg notifier;
  specparam rise_delay = 0.116805, fall_delay = 0.32395;
  reg pulse, clock;

  initial pulse = 1'b0;
  buf (P, pulse);

  always @(CLK) begin
    if (clock === 1'b0 && CLK === 1'b1) begin
      pulse <= #(rise_delay) 1'b1;
      pulse <= #(fall_delay) 1'b0;
    end else if (clock === 1'b0 || CLK === 1'b1) begin
      pulse <= #(rise_delay) 1'bx;
      pulse <= #(fall_delay) 1'b0;
    end
    clock = CLK;
  end

  specify
    (posedge CLK => (P : 1'b1)) = (rise_delay, fall_delay);
    $width(posedge CLK, 0.1765, 0, notifier);
    $width(negedge CLK, 0.1492, 0, notifier);
  endspecify
endmodule
`endcelldefine
