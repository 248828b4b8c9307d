module garbled (clk, d, q);
  input clk;
  DFLAT_1 first (.D(d) .CLK(clk), .Q(q1);
endmodule
