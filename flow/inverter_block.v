module inverter_block (
  chain0_in,
  chain1_in,
  chain2_in,
  chain3_in,
  tree_in,
  star_in,
  chain0_out,
  chain1_out,
  chain2_out,
  chain3_out,
  tree_out0,
  tree_out1,
  tree_out2,
  tree_out3,
  tree_out4,
  tree_out5,
  tree_out6,
  tree_out7,
  tree_out8,
  star_out0,
  star_out1,
  star_out2,
  star_out3,
  star_out4,
  star_out5,
  star_out6,
  star_out7,
  star_out8,
  star_out9,
  mux_sel,
  mux_out0,
  mux_out1,
  mux_out2,
  mux_out3
);

  input chain0_in;
  input chain1_in;
  input chain2_in;
  input chain3_in;
  input tree_in;
  input star_in;
  output chain0_out;
  output chain1_out;
  output chain2_out;
  output chain3_out;
  output tree_out0;
  output tree_out1;
  output tree_out2;
  output tree_out3;
  output tree_out4;
  output tree_out5;
  output tree_out6;
  output tree_out7;
  output tree_out8;
  output star_out0;
  output star_out1;
  output star_out2;
  output star_out3;
  output star_out4;
  output star_out5;
  output star_out6;
  output star_out7;
  output star_out8;
  output star_out9;
  input mux_sel;
  output mux_out0;
  output mux_out1;
  output mux_out2;
  output mux_out3;

  wire chain0_n1;
  wire chain0_n2;
  wire chain0_n3;
  wire chain0_n4;
  wire chain0_n5;
  wire chain0_n6;
  wire chain0_n7;
  wire chain0_n8;
  wire chain0_n9;
  wire chain0_n10;
  wire chain0_n11;
  wire chain1_n1;
  wire chain1_n2;
  wire chain1_n3;
  wire chain1_n4;
  wire chain1_n5;
  wire chain1_n6;
  wire chain1_n7;
  wire chain1_n8;
  wire chain1_n9;
  wire chain1_n10;
  wire chain1_n11;
  wire chain2_n1;
  wire chain2_n2;
  wire chain2_n3;
  wire chain2_n4;
  wire chain2_n5;
  wire chain2_n6;
  wire chain2_n7;
  wire chain2_n8;
  wire chain2_n9;
  wire chain2_n10;
  wire chain2_n11;
  wire chain3_n1;
  wire chain3_n2;
  wire chain3_n3;
  wire chain3_n4;
  wire chain3_n5;
  wire chain3_n6;
  wire chain3_n7;
  wire chain3_n8;
  wire chain3_n9;
  wire chain3_n10;
  wire chain3_n11;
  wire tree_n0;
  wire tree_n1;
  wire tree_n2;
  wire tree_n3;
  wire star_hub;

  INV_2 chain0_inv1 (.A(chain0_in), .Y(chain0_n1));
  INV_2 chain0_inv2 (.A(chain0_n1), .Y(chain0_n2));
  INV_2 chain0_inv3 (.A(chain0_n2), .Y(chain0_n3));
  INV_2 chain0_inv4 (.A(chain0_n3), .Y(chain0_n4));
  INV_2 chain0_inv5 (.A(chain0_n4), .Y(chain0_n5));
  INV_2 chain0_inv6 (.A(chain0_n5), .Y(chain0_n6));
  INV_2 chain0_inv7 (.A(chain0_n6), .Y(chain0_n7));
  INV_2 chain0_inv8 (.A(chain0_n7), .Y(chain0_n8));
  INV_2 chain0_inv9 (.A(chain0_n8), .Y(chain0_n9));
  INV_2 chain0_inv10 (.A(chain0_n9), .Y(chain0_n10));
  INV_2 chain0_inv11 (.A(chain0_n10), .Y(chain0_n11));
  INV_2 chain0_inv12 (.A(chain0_n11), .Y(chain0_out));

  INV_2 chain1_inv1 (.A(chain1_in), .Y(chain1_n1));
  INV_2 chain1_inv2 (.A(chain1_n1), .Y(chain1_n2));
  INV_2 chain1_inv3 (.A(chain1_n2), .Y(chain1_n3));
  INV_2 chain1_inv4 (.A(chain1_n3), .Y(chain1_n4));
  INV_2 chain1_inv5 (.A(chain1_n4), .Y(chain1_n5));
  INV_2 chain1_inv6 (.A(chain1_n5), .Y(chain1_n6));
  INV_2 chain1_inv7 (.A(chain1_n6), .Y(chain1_n7));
  INV_2 chain1_inv8 (.A(chain1_n7), .Y(chain1_n8));
  INV_2 chain1_inv9 (.A(chain1_n8), .Y(chain1_n9));
  INV_2 chain1_inv10 (.A(chain1_n9), .Y(chain1_n10));
  INV_2 chain1_inv11 (.A(chain1_n10), .Y(chain1_n11));
  INV_2 chain1_inv12 (.A(chain1_n11), .Y(chain1_out));

  INV_2 chain2_inv1 (.A(chain2_in), .Y(chain2_n1));
  INV_2 chain2_inv2 (.A(chain2_n1), .Y(chain2_n2));
  INV_2 chain2_inv3 (.A(chain2_n2), .Y(chain2_n3));
  INV_2 chain2_inv4 (.A(chain2_n3), .Y(chain2_n4));
  INV_2 chain2_inv5 (.A(chain2_n4), .Y(chain2_n5));
  INV_2 chain2_inv6 (.A(chain2_n5), .Y(chain2_n6));
  INV_2 chain2_inv7 (.A(chain2_n6), .Y(chain2_n7));
  INV_2 chain2_inv8 (.A(chain2_n7), .Y(chain2_n8));
  INV_2 chain2_inv9 (.A(chain2_n8), .Y(chain2_n9));
  INV_2 chain2_inv10 (.A(chain2_n9), .Y(chain2_n10));
  INV_2 chain2_inv11 (.A(chain2_n10), .Y(chain2_n11));
  INV_2 chain2_inv12 (.A(chain2_n11), .Y(chain2_out));

  INV_2 chain3_inv1 (.A(chain3_in), .Y(chain3_n1));
  INV_2 chain3_inv2 (.A(chain3_n1), .Y(chain3_n2));
  INV_2 chain3_inv3 (.A(chain3_n2), .Y(chain3_n3));
  INV_2 chain3_inv4 (.A(chain3_n3), .Y(chain3_n4));
  INV_2 chain3_inv5 (.A(chain3_n4), .Y(chain3_n5));
  INV_2 chain3_inv6 (.A(chain3_n5), .Y(chain3_n6));
  INV_2 chain3_inv7 (.A(chain3_n6), .Y(chain3_n7));
  INV_2 chain3_inv8 (.A(chain3_n7), .Y(chain3_n8));
  INV_2 chain3_inv9 (.A(chain3_n8), .Y(chain3_n9));
  INV_2 chain3_inv10 (.A(chain3_n9), .Y(chain3_n10));
  INV_2 chain3_inv11 (.A(chain3_n10), .Y(chain3_n11));
  INV_2 chain3_inv12 (.A(chain3_n11), .Y(chain3_out));

  INV_2 tree_inv0 (.A(tree_in), .Y(tree_n0));
  INV_2 tree_inv1 (.A(tree_n0), .Y(tree_n1));
  INV_2 tree_inv2 (.A(tree_n0), .Y(tree_n2));
  INV_2 tree_inv3 (.A(tree_n0), .Y(tree_n3));
  INV_2 tree_leaf0 (.A(tree_n1), .Y(tree_out0));
  INV_2 tree_leaf1 (.A(tree_n1), .Y(tree_out1));
  INV_2 tree_leaf2 (.A(tree_n1), .Y(tree_out2));
  INV_2 tree_leaf3 (.A(tree_n2), .Y(tree_out3));
  INV_2 tree_leaf4 (.A(tree_n2), .Y(tree_out4));
  INV_2 tree_leaf5 (.A(tree_n2), .Y(tree_out5));
  INV_2 tree_leaf6 (.A(tree_n3), .Y(tree_out6));
  INV_2 tree_leaf7 (.A(tree_n3), .Y(tree_out7));
  INV_2 tree_leaf8 (.A(tree_n3), .Y(tree_out8));

  INV_2 star_inv0 (.A(star_in), .Y(star_hub));
  INV_2 star_leaf0 (.A(star_hub), .Y(star_out0));
  INV_2 star_leaf1 (.A(star_hub), .Y(star_out1));
  INV_2 star_leaf2 (.A(star_hub), .Y(star_out2));
  INV_2 star_leaf3 (.A(star_hub), .Y(star_out3));
  INV_2 star_leaf4 (.A(star_hub), .Y(star_out4));
  INV_2 star_leaf5 (.A(star_hub), .Y(star_out5));
  INV_2 star_leaf6 (.A(star_hub), .Y(star_out6));
  INV_2 star_leaf7 (.A(star_hub), .Y(star_out7));
  INV_2 star_leaf8 (.A(star_hub), .Y(star_out8));
  INV_2 star_leaf9 (.A(star_hub), .Y(star_out9));
  MUX2_1 mux0 (.A0(chain0_n6), .A1(chain1_n6), .S(mux_sel), .Y(mux_out0));
  MUX2_1 mux1 (.A0(chain2_n6), .A1(chain3_n6), .S(mux_sel), .Y(mux_out1));
  MUX2_1 mux2 (.A0(chain0_n9), .A1(chain2_n9), .S(mux_sel), .Y(mux_out2));
  MUX2_1 mux3 (.A0(chain1_n9), .A1(chain3_n9), .S(mux_sel), .Y(mux_out3));
endmodule
