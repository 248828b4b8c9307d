module one_stage (clk, d, q);
  input clk, d;
  output q;
  DFLAT_1 stage (.D(d), .CLK(clk), .Q(q));
endmodule
