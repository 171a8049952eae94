// Load bank and test buffer of the Kash test path, for the logic testbenches
`timescale 1ns/1ps

module test_path #(
    parameter real SEGMENT_OHM = 0.75e6
) (
    input  logic sel_075,
    input  logic sel_150,
    input  logic sel_300,
    input  logic sel_out,
    input  logic sel_mid,
    input  logic buf_en,
    input  real  vout_v,
    input  real  vmid_v,
    output real  load_ohm,
    output real  test_out_v
);

    // load bank
    // The taps sit after one, two and four segments, so the closed tap nearest
    // vout sets the load and shorts the segments beyond it. With every tap
    // open the model takes 1e30 Ohm as its open load.
    always_comb begin
        if (sel_075 === 1'b1) load_ohm = SEGMENT_OHM;
        else if (sel_150 === 1'b1) load_ohm = 2.0 * SEGMENT_OHM;
        else if (sel_300 === 1'b1) load_ohm = 4.0 * SEGMENT_OHM;
        else load_ohm = 1.0e30;
    end

    // mux and buffer
    // A select that is X counts as open. With both selects closed, vout and vmid
    // are shorted through two equal switches and the buffer sees their mean.
    always @* begin
        if (buf_en !== 1'b1) test_out_v = 0.0;
        else if (sel_out === 1'b1 && sel_mid === 1'b1) test_out_v = (vout_v + vmid_v) / 2.0;
        else if (sel_out === 1'b1) test_out_v = vout_v;
        else if (sel_mid === 1'b1) test_out_v = vmid_v;
        else test_out_v = 0.0;
    end

endmodule
