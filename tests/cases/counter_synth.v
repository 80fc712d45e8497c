module counter (clk, en, q, rst_n);
 input clk;
 input en;
 output [7:0] q;
 input rst_n;

 wire net1;
 wire \clock_tree[1] ;

 exsyl_clkbuf_4 clock_0 (.A(clk),
    .X(\clock_tree[1] ));
 sg13g2_dfrbp_1 count_0 (.CLK(\clock_tree[1] ),
    .D(net1),
    .RESET_B(rst_n),
    .Q(q[0]));
 (* keep = 1 *)
 (* src = "counter.v:30.5-30.60" *)
 exsyl_inv_1 output_0 (.A(net1),
    .Y(q[1]));
 sg13g2_buf_1 \buffer.escaped (.A(en),
    .X(net1));
endmodule
