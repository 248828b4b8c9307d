module clock_through_mux (clk, other, select, d, q);
  input clk;
  input other;
  input select;
  input d;
  output q;
  wire chosen;
  MUX2_1 clock_mux (.A0(clk), .A1(other), .S(select), .Y(chosen));
  DFLAT_1 stage (.D(d), .CLK(chosen), .Q(q));
endmodule
