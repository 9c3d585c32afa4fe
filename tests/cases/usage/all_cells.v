// ==============================================================
//  all_cells.v  Mapped netlist that uses every LUGS logic cell
// ==============================================================

module secded(a, b, c, y, hi, lo);
  input a;
  input b;
  input c;
  output y;
  output hi;
  output lo;
  wire n1;
  wire n2;
  wire n3;
  lugs_nand2_1 _1_ (.A(a), .B(b), .Y(n1));
  lugs_aoi21_1 _2_ (.A1(n1), .A2(c), .B(a), .Y(n2));
  lugs_inv_1 _3_ (.A(n2), .Y(n3));
  lugs_buf_2 _6_ (.A(n3), .X(y));
  lugs_tie _4_ (.HI(hi));
  lugs_tie _5_ (.LO(lo));
endmodule
