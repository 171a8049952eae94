module kash_sequencer(clk, d, q);
  input clk;
  input d;
  output q;
  sky130_fd_sc_hd__dfrtp_1 \state_reg[0]  (
    .CLK(clk),
    .D(d),
    .Q(q),
    .RESET_B(d)
  );
endmodule
