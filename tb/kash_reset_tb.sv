// Reset test of kash_sequencer from unknown flops
`timescale 1ns/1ps

module kash_reset_tb;

    localparam real HALF_PERIOD_NS = 20_000.0;
    localparam int CLOCKS_AFTER_RELEASE = 6;

    logic clk;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    wire sel_075, sel_150, sel_300, sel_out, sel_mid, buf_en, strobe, done;

    kash_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .sel_075(sel_075),
        .sel_150(sel_150),
        .sel_300(sel_300),
        .sel_out(sel_out),
        .sel_mid(sel_mid),
        .buf_en(buf_en),
        .strobe(strobe),
        .done(done)
    );

    wire [7:0] outputs = {sel_075, sel_150, sel_300, sel_out, sel_mid, buf_en, strobe, done};
    logic [7:0] unknown = '0;
    int checkpoints = 0;

    function automatic string output_name(input int index);
        case (index)
            7: return "sel_075";
            6: return "sel_150";
            5: return "sel_300";
            4: return "sel_out";
            3: return "sel_mid";
            2: return "buf_en";
            1: return "strobe";
            default: return "done";
        endcase
    endfunction

    task automatic inspect(input string when);
        checkpoints++;
        for (int index = 0; index < 8; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknown[index] = 1'b1;
                $display("%s is %b %s", output_name(index), outputs[index], when);
            end
    endtask

    // The clock rests low unless +clock_high is given. rst_n falls and rises
    // with the clock at rest, so only the asynchronous path can clear the flops.
    initial begin
        int unknown_before;

        clk = $test$plusargs("clock_high") ? 1'b1 : 1'b0;
        #1000;
        unknown_before = 0;
        for (int index = 0; index < 8; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown_before++;
        $display("unknown_before_reset = %0d", unknown_before);

        rst_n = 1'b0;
        #1000 inspect("with rst_n asserted and no clock edge");
        rst_n = 1'b1;
        #1000 inspect("after release, before any clock edge");

        for (int clocks = 1; clocks <= CLOCKS_AFTER_RELEASE; clocks++) begin
            #(HALF_PERIOD_NS) clk = ~clk;
            #(HALF_PERIOD_NS) clk = ~clk;
            inspect($sformatf("%0d clocks after release", clocks));
        end

        $display("reset_checkpoints = %0d", checkpoints);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
