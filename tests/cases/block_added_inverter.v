module pair (a, y);
  input a;
  output y;
  wire n1;
  wire n2;
  wire n3;

  INV_2 first (.A(a), .Y(n1));
  INV_2 rebuffer1 (.A(n1), .Y(n2));
  INV_2 rebuffer2 (.A(n2), .Y(n3));
  INV_2 second (.A(n3), .Y(y));
  TAP TAP_TAPCELL_ROW_0_1 ();
endmodule
