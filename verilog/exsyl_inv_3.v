`timescale 1ns/10ps
`celldefine
module exsyl_inv_3 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
