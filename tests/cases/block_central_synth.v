module counter (clk, en, q, rst_n);
 input clk;
 input en;
 output [7:0] q;
 input rst_n;

 wire \clock_tree[1] ;
 wire \count_n[0] ;
 wire \count_n[1] ;

 exsyl_clkbuf_4 clock_0 (.A(clk),
    .X(\clock_tree[1] ));
 sg13g2_dfrbp_1 count_0 (.CLK(\clock_tree[1] ),
    .D(en),
    .RESET_B(rst_n),
    .Q(q[2]),
    .Q_N(\count_n[0] ));
 sg13g2_dfrbp_1 count_1 (.CLK(\clock_tree[1] ),
    .D(en),
    .RESET_B(rst_n),
    .Q(q[3]),
    .Q_N(\count_n[1] ));
 exsyl_inv_1 output_0 (.A(\count_n[0] ),
    .Y(q[0]));
 exsyl_inv_3 output_1 (.A(\count_n[1] ),
    .Y(q[1]));
 exsyl_buf_6 output_2 (.A(q[2]),
    .X(q[4]));
endmodule
