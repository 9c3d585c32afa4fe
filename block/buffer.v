// ==============================================================
//  buffer.v  Yosys map of a buffer onto two LUGS inverters
// ==============================================================

// The second inverter drives an output port, so it is the strong one.
module \$_BUF_ (input A, output Y);
    wire middle;
    lugs_inv_1 first  (.A(A),      .Y(middle));
    lugs_inv_4 second (.A(middle), .Y(Y));
endmodule
