module tcam_seq (SEARCH,
    STBY_A,
    STBY_L,
    STBY_P,
    WRITE,
    all_written,
    clk,
    core_full,
    core_hit,
    core_rst_n,
    core_search,
    core_valid,
    core_write,
    hit,
    ready,
    rst_n,
    second_half,
    sleep,
    valid,
    addr,
    core_addr);
 output SEARCH;
 output STBY_A;
 output STBY_L;
 output STBY_P;
 output WRITE;
 output all_written;
 input clk;
 input core_full;
 input core_hit;
 output core_rst_n;
 input core_search;
 input core_valid;
 input core_write;
 output hit;
 output ready;
 input rst_n;
 output second_half;
 input sleep;
 output valid;
 output [3:0] addr;
 input [3:0] core_addr;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _14_;
 wire _15_;
 wire _16_;
 wire _17_;
 wire _18_;
 wire _19_;
 wire net5;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire core_on;
 wire net10;
 wire full_seen;
 wire net11;
 wire hold;
 wire net12;
 wire run;
 wire net13;
 wire net14;
 wire clknet_1_0__leaf_clk;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire clknet_0_clk;
 wire clknet_1_1__leaf_clk;
 wire net25;

 sg13g2_dfrbpq_1 \STBY_A$_DFFE_PN0P_  (.RESET_B(rst_n),
    .D(_06_),
    .Q(net2),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \STBY_P$_DFFE_PN0P_  (.RESET_B(rst_n),
    .D(_05_),
    .Q(net3),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_inv_1 _20_ (.Y(core_on),
    .A(_02_));
 sg13g2_inv_1 _21_ (.Y(run),
    .A(net23));
 sg13g2_inv_4 _22_ (.A(net13),
    .Y(_00_));
 sg13g2_nor2b_2 _23_ (.A(_02_),
    .B_N(rst_n),
    .Y(net10));
 sg13g2_nor3_2 _24_ (.A(_01_),
    .B(hold),
    .C(_00_),
    .Y(net12));
 sg13g2_nand2_1 _25_ (.Y(_09_),
    .A(net21),
    .B(net3));
 sg13g2_o21ai_1 _26_ (.B1(net23),
    .Y(_10_),
    .A1(net22),
    .A2(net24));
 sg13g2_o21ai_1 _27_ (.B1(_10_),
    .Y(_03_),
    .A1(net23),
    .A2(_09_));
 sg13g2_inv_1 _28_ (.Y(_11_),
    .A(net24));
 sg13g2_nor3_1 _29_ (.A(net21),
    .B(sleep),
    .C(net3),
    .Y(_12_));
 sg13g2_a21oi_1 _30_ (.A1(net21),
    .A2(_11_),
    .Y(_04_),
    .B1(_12_));
 sg13g2_nor2b_2 _31_ (.A(sleep),
    .B_N(net2),
    .Y(_13_));
 sg13g2_a21oi_1 _32_ (.A1(net24),
    .A2(sleep),
    .Y(_14_),
    .B1(_13_));
 sg13g2_o21ai_1 _33_ (.B1(_09_),
    .Y(_05_),
    .A1(net21),
    .A2(_14_));
 sg13g2_inv_1 _34_ (.Y(_15_),
    .A(net2));
 sg13g2_nand3_1 _35_ (.B(sleep),
    .C(net3),
    .A(net22),
    .Y(_16_));
 sg13g2_o21ai_1 _36_ (.B1(_16_),
    .Y(_06_),
    .A1(net22),
    .A2(_15_));
 sg13g2_nand3_1 _37_ (.B(net24),
    .C(sleep),
    .A(_02_),
    .Y(_17_));
 sg13g2_nand4_1 _38_ (.B(net22),
    .C(sleep),
    .A(core_on),
    .Y(_18_),
    .D(net3));
 sg13g2_o21ai_1 _39_ (.B1(_02_),
    .Y(_19_),
    .A1(net21),
    .A2(_13_));
 sg13g2_nand3_1 _40_ (.B(_18_),
    .C(_19_),
    .A(_17_),
    .Y(_07_));
 sg13g2_a21o_1 _41_ (.A2(full_seen),
    .A1(net25),
    .B1(net9),
    .X(_08_));
 sg13g2_dfrbpq_1 \all_written$_DFFE_PN0P_  (.RESET_B(rst_n),
    .D(_08_),
    .Q(net9),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \core_on$_DFFE_PN1P_  (.RESET_B(rst_n),
    .D(_07_),
    .Q(_02_),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \hold$_DFFE_PN0P_  (.RESET_B(rst_n),
    .D(_04_),
    .Q(hold),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_and2_1 iso_addr0 (.A(core_addr[0]),
    .B(core_on),
    .X(net5));
 sg13g2_and2_1 iso_addr1 (.A(core_addr[1]),
    .B(core_on),
    .X(net6));
 sg13g2_and2_1 iso_addr2 (.A(core_addr[2]),
    .B(core_on),
    .X(net7));
 sg13g2_and2_1 iso_addr3 (.A(core_addr[3]),
    .B(core_on),
    .X(net8));
 sg13g2_and2_1 iso_full (.A(core_full),
    .B(core_on),
    .X(full_seen));
 sg13g2_and2_1 iso_hit (.A(core_hit),
    .B(core_on),
    .X(net11));
 sg13g2_and2_1 iso_search (.A(core_search),
    .B(run),
    .X(net1));
 sg13g2_and2_1 iso_valid (.A(core_valid),
    .B(core_on),
    .X(net14));
 sg13g2_and2_1 iso_write (.A(core_write),
    .B(run),
    .X(net4));
 sg13g2_buf_1 output1 (.A(net1),
    .X(SEARCH));
 sg13g2_buf_1 output10 (.A(net9),
    .X(all_written));
 sg13g2_buf_2 output11 (.A(net10),
    .X(core_rst_n));
 sg13g2_buf_1 output12 (.A(net11),
    .X(hit));
 sg13g2_buf_2 output13 (.A(net12),
    .X(ready));
 sg13g2_buf_2 output14 (.A(net25),
    .X(second_half));
 sg13g2_buf_1 output15 (.A(net14),
    .X(valid));
 sg13g2_buf_1 output2 (.A(net2),
    .X(STBY_A));
 sg13g2_buf_1 output4 (.A(net3),
    .X(STBY_P));
 sg13g2_buf_1 output5 (.A(net4),
    .X(WRITE));
 sg13g2_buf_1 output6 (.A(net5),
    .X(addr[0]));
 sg13g2_buf_1 output7 (.A(net6),
    .X(addr[1]));
 sg13g2_buf_1 output8 (.A(net7),
    .X(addr[2]));
 sg13g2_buf_1 output9 (.A(net8),
    .X(addr[3]));
 sg13g2_buf_16 place18 (.X(STBY_L),
    .A(net2));
 sg13g2_buf_1 place22 (.A(_00_),
    .X(net21));
 sg13g2_buf_1 place23 (.A(net25),
    .X(net22));
 sg13g2_buf_1 place24 (.A(_01_),
    .X(net23));
 sg13g2_buf_1 place25 (.A(hold),
    .X(net24));
 sg13g2_buf_1 rebuffer26 (.A(net13),
    .X(net25));
 sg13g2_dfrbpq_1 \run$_DFFE_PN1N_  (.RESET_B(rst_n),
    .D(_03_),
    .Q(_01_),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_2 \second_half$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net21),
    .Q(net13),
    .CLK(clknet_1_0__leaf_clk));
endmodule
