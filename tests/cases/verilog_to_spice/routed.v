// routed style: ports listed first, buses, escaped names, assigns, constants, physical cells
module blk (clk,
    rst_n,
    din,
    dout,
    \flag$out ,
    zero,
    copy);
 input clk;
 input rst_n;
 input [1:0] din;
 output [1:0] dout;
 output \flag$out ;
 output zero;
 output copy;

 wire _0_;
 wire \u0/q[1] ;
 wire [1:0] net;

 sg13g2_inv_1 _1_ (.A(din[0]),
    .Y(_0_));
 sg13g2_nand2_1 \u0/g[3]  (.A(_0_),
    .B(1'b1),
    .Y(net[1]));
 sg13g2_dfrbp_1 \dout_reg[0]$_DFF_  (.CLK(clk),
    .D(net[1]),
    .RESET_B(rst_n),
    .Q(dout[0]),
    .Q_N());
 sg13g2_dfrbp_1 _2_ (.CLK(clk),
    .D(din[1]),
    .RESET_B(rst_n),
    .Q(\u0/q[1] ));
 sg13g2_decap_4 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_4 ();
 sg13g2_fill_1 FILLER_0_5 ();
 sg13g2_tap_1 TAP_0 ();
 assign dout[1] = \u0/q[1] ;
 assign \flag$out  = net[1];
 assign zero = 1'b0;
 assign copy = dout[0];
endmodule
