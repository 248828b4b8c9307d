module pair (a, y);
  input a;
  output y;
  wire n1;

  INV_2 first (.A(a), .Y(n1));
  sg13g2_inv_1 second (.A(n1), .Y(y));
  TAP TAP_TAPCELL_ROW_0_1 ();
endmodule
