module kash_sequencer(clk, rst_n, start, sel_out, sel_mid);
  input clk;
  input rst_n;
  input start;
  output sel_out;
  output sel_mid;
  wire [1:0] start_sync;
  wire enable;
  wire select;
  wire _000_;
  sky130_fd_sc_hd__dfrtp_1 _010_ (
    .CLK(clk),
    .D(start),
    .Q(start_sync[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _011_ (
    .CLK(clk),
    .D(start_sync[0]),
    .Q(start_sync[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _012_ (
    .CLK(clk),
    .D(start_sync[1]),
    .Q(enable),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__clkinv_1 _013_ (
    .A(select),
    .Y(_000_)
  );
  sky130_fd_sc_hd__dfxtp_1 _014_ (
    .CLK(clk),
    .D(_000_),
    .Q(select)
  );
  sky130_fd_sc_hd__nor2b_1 _015_ (
    .A(select),
    .B_N(enable),
    .Y(sel_out)
  );
  sky130_fd_sc_hd__and2_1 _016_ (
    .A(select),
    .B(enable),
    .X(sel_mid)
  );
endmodule
