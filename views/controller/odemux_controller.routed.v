module odemux_controller (clk,
    rst_n,
    sel);
 input clk;
 input rst_n;
 output [3:0] sel;

 wire _0_;
 wire _1_;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire net6;
 wire net7;
 wire net8;
 wire net9;

 sg13g2_inv_2 _2_ (.Y(_1_),
    .A(net8));
 sg13g2_inv_2 _3_ (.Y(net2),
    .A(net9));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_1_0__f_clk (.X(clknet_1_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_1_1__f_clk (.X(clknet_1_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_dlygate4sd3_1 hold6 (.A(net3),
    .X(net6));
 sg13g2_dlygate4sd3_1 hold7 (.A(net4),
    .X(net7));
 sg13g2_dlygate4sd3_1 hold8 (.A(net5),
    .X(net8));
 sg13g2_dlygate4sd3_1 hold9 (.A(_0_),
    .X(net9));
 sg13g2_buf_1 input1 (.A(rst_n),
    .X(net1));
 sg13g2_buf_1 output2 (.A(net2),
    .X(sel[0]));
 sg13g2_buf_1 output3 (.A(net3),
    .X(sel[1]));
 sg13g2_buf_1 output4 (.A(net4),
    .X(sel[2]));
 sg13g2_buf_1 output5 (.A(net5),
    .X(sel[3]));
 sg13g2_dfrbpq_1 \slot[0]$_DFF_PN1_  (.RESET_B(net1),
    .D(_1_),
    .Q(_0_),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \slot[1]$_DFF_PN0_  (.RESET_B(net1),
    .D(net2),
    .Q(net3),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \slot[2]$_DFF_PN0_  (.RESET_B(net1),
    .D(net6),
    .Q(net4),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \slot[3]$_DFF_PN0_  (.RESET_B(net1),
    .D(net7),
    .Q(net5),
    .CLK(clknet_1_0__leaf_clk));
endmodule
