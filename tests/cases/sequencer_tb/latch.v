module kash_sequencer(g, d, q);
  input g;
  input d;
  output q;
  sky130_fd_sc_hd__dlxtp_1 _020_ (
    .D(d),
    .GATE(g),
    .Q(q)
  );
endmodule
