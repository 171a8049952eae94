module toggle (clk,
    q,
    rst_n);
 input clk;
 output q;
 input rst_n;

 wire _000_;
 wire [1:0] stage;

 sky130_fd_sc_hd__inv_1 _010_ (.A(stage[1]),
    .Y(_000_));
 sky130_fd_sc_hd__dfrtp_1 _011_ (.D(_000_),
    .RESET_B(rst_n),
    .Q(stage[0]),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 _012_ (.D(stage[0]),
    .RESET_B(rst_n),
    .Q(stage[1]),
    .CLK(clk));
 sky130_fd_sc_hd__buf_8 _013_ (.A(stage[1]),
    .X(q));
endmodule
