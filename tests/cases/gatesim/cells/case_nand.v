// ==============================================================
//  case_nand.v  NAND model of the gate-level case netlist
// ==============================================================

`timescale 1ns/1ps
module case_nand (Y, A, B);
  output Y;
  input  A;
  input  B;

  nand gate0 (Y, A, B);

  specify
    (A => Y) = (0.1, 0.1);
    (B => Y) = (0.1, 0.1);
  endspecify
endmodule
