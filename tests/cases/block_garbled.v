module pair (a, y);
  input a;
  output y;
  wire n1;

  INV_2 first (.A(a), .Y(n1));
  INV_2 second (.A(n1) .Y(y)
endmodule
