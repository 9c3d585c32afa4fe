// ==============================================================
//  case_inv.v  Inverter model of the gate-level case netlist
// ==============================================================

`timescale 1ns/1ps
module case_inv (Y, A);
  output Y;
  input  A;

  not gate0 (Y, A);

  specify
    (A => Y) = (0.1, 0.1);
  endspecify
endmodule
