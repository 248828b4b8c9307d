// two inverters between ports, with a tap and a filler as the flow writes them
module pair (a, y);
  input a;
  output y;
  wire n1;

  INV_2 first (.A(a), .Y(n1));
  INV_2 second (.A(n1),
    .Y(y));
  TAP TAP_TAPCELL_ROW_0_1 ();
  FILL_1 FILLER_0_2 ();
endmodule
