module same_phase (clk, d, q);
  input clk;
  input d;
  output q;
  wire q1;
  DFLAT_1 first (.D(d), .CLK(clk), .Q(q1));
  DFLAT_1 second (.D(q1), .CLK(clk), .Q(q));
endmodule
