module two_phase (clk, d, q);
  input clk;
  input d;
  output q;
  wire clk_bar;
  wire q1;
  INV_2 clock_inverter (.A(clk), .Y(clk_bar));
  DFLAT_1 first (.D(d), .CLK(clk), .Q(q1));
  DFLAT_1 second (.D(q1), .CLK(clk_bar), .Q(q));
endmodule
