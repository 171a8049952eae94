/* two flops and a buffered output, as rtl/synth.tcl writes a netlist */

module toggle(clk, rst_n, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  output q;
  wire q;
  wire _000_;
  wire [1:0] stage;
  sky130_fd_sc_hd__inv_1 _010_ (
    .A(stage[1]),
    .Y(_000_)
  );
  sky130_fd_sc_hd__dfrtp_1 _011_ (
    .CLK(clk),
    .D(_000_),
    .Q(stage[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _012_ (
    .CLK(clk),
    .D(stage[0]),
    .Q(stage[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__buf_8 _013_ (
    .A(stage[1]),
    .X(q)
  );
endmodule
