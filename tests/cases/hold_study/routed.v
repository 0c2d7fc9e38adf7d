module skew_shift (cfg_load,
    clk,
    rst_n,
    cfg_code,
    din,
    dout);
 input cfg_load;
 input clk;
 input rst_n;
 input [1:0] cfg_code;
 input [7:0] din;
 output [7:0] dout;
 sg13g2_dfrbpq_1 \early[3][7]$_DFF_PN0_  (.RESET_B(net40),
    .D(\early[2][7] ),
    .Q(\early[3][7] ),
    .CLK(clknet_3_6__leaf_clk));
 sg13g2_dlygate4sd3_1 hold43 (.A(net53),
    .X(net43));
 sg13g2_dlygate4sd3_1 hold44 (.A(net52),
    .X(net44));
 sg13g2_buf_1 \planted[0].skew_buf  (.A(clknet_3_2__leaf_clk),
    .X(\clk_chain[1] ));
 sg13g2_buf_1 \planted[1].skew_buf  (.A(\clk_chain[1] ),
    .X(\clk_chain[2] ));
 sg13g2_buf_1 \planted[2].skew_buf  (.A(\clk_chain[2] ),
    .X(\clk_chain[3] ));
 sg13g2_buf_1 \planted[3].skew_buf  (.A(\clk_chain[3] ),
    .X(\clk_chain[4] ));
endmodule
