// ============================================================================
// ctrl_cells_small.v  two cell models for the image test
// ============================================================================

`timescale 1ns/10ps

module test_inv_1 (Y, A);
  output Y;
  input A;
  not (Y, A);
endmodule

module test_dff_1 (Q, CLK, D);
  output reg Q;
  input CLK, D;
  always @(posedge CLK) Q <= D;
endmodule
