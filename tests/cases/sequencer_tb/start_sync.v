module kash_sequencer(clk, rst_n, start, busy);
  input clk;
  input rst_n;
  input start;
  output busy;
  wire [1:0] start_sync;
  wire start_seen;
  wire state;
  wire _000_;
  wire _001_;
  sky130_fd_sc_hd__clkbuf_4 _010_ (
    .A(clk),
    .X(_001_)
  );
  sky130_fd_sc_hd__dfrtp_1 _011_ (
    .CLK(_001_),
    .D(start),
    .Q(start_sync[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _012_ (
    .CLK(_001_),
    .D(start_sync[0]),
    .Q(start_seen),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__a21oi_1 _013_ (
    .A1(start_seen),
    .A2(rst_n),
    .B1(state),
    .Y(_000_)
  );
  sky130_fd_sc_hd__dfrtp_1 _014_ (
    .CLK(_001_),
    .D(_000_),
    .Q(state),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__buf_2 _015_ (
    .A(state),
    .X(busy)
  );
endmodule
