module unknown_cell (clk, d, q);
  input clk;
  input d;
  output q;
  wire q1;
  NAND9_1 first (.A(d), .B(clk), .Y(q1));
  DFLAT_1 second (.D(q1), .CLK(clk), .Q(q));
endmodule
