`timescale 1ns/10ps
`celldefine
module exsyl_clkbuf_4 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
