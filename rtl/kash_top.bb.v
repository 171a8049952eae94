// Kash as one hard block, for integration: ports only
(* blackbox *)
module kash_top (
    inout  wire rf_p,
    inout  wire rf_n,
    inout  wire vout,
    inout  wire vss,
    inout  wire vdd_test,
    input  wire test_clk,
    input  wire test_rst_n,
    input  wire test_start,
    inout  wire test_out,
    output wire test_strobe,
    output wire test_done
);
endmodule
