`timescale 1ns/10ps
`celldefine
module exsyl_buf_6 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
