module two_inverters (clk, d, q);
  input clk;
  input d;
  output q;
  wire clk_bar;
  wire clk_again;
  wire q1;
  INV_2 clock_inverter0 (.A(clk), .Y(clk_bar));
  INV_2 clock_inverter1 (.A(clk_bar), .Y(clk_again));
  DFLAT_1 first (.D(d), .CLK(clk), .Q(q1));
  DFLAT_1 second (.D(q1), .CLK(clk_again), .Q(q));
endmodule
