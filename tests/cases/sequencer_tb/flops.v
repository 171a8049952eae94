module kash_sequencer(clk, d, q);
  input clk;
  input d;
  output q;
  wire _000_;
  wire _001_;
  sky130_fd_sc_hd__nand2_1 _010_ (
    .A(d),
    .B(clk),
    .Y(_000_)
  );
  sky130_fd_sc_hd__dfrtp_1 _011_ (
    .CLK(clk),
    .D(_000_),
    .Q(_001_),
    .RESET_B(d)
  );
  sky130_fd_sc_hd__dfxtp_4 _012_ (
    .CLK(clk),
    .D(_001_),
    .Q(q)
  );
  sky130_fd_sc_hd__dfstp_2 _013_ (
    .CLK(clk),
    .D(_001_),
    .Q(),
    .SET_B(d)
  );
  sky130_fd_sc_hd__conb_1 _014_ (
    .HI(_000_)
  );
endmodule
