// Outputs of kash_sequencer after every clock edge, for the tester stimulus of the system testbench
`timescale 1ns/1ps

module kash_edges_tb;

    real period_ns = 40_000.0;
    real first_edge_ns = 40_000.0;
    real reset_fall_ns = 50_000.0;
    real reset_rise_ns = 130_000.0;
    real start_rise_ns = 210_000.0;
    int edges = 122;

    logic clk = 1'b0;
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

    // tester pins, after the run's own times
    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        void'($value$plusargs("first_edge_ns=%f", first_edge_ns));
        void'($value$plusargs("reset_fall_ns=%f", reset_fall_ns));
        void'($value$plusargs("reset_rise_ns=%f", reset_rise_ns));
        void'($value$plusargs("start_rise_ns=%f", start_rise_ns));
        void'($value$plusargs("edges=%d", edges));
        fork
            begin
                #(reset_fall_ns) rst_n = 1'b0;
                #(reset_rise_ns - reset_fall_ns) rst_n = 1'b1;
            end
            begin
                #(start_rise_ns) start = 1'b1;
            end
            // Each line is read a quarter period after its edge, long after the outputs settle.
            begin
                #(first_edge_ns);
                for (int edge_number = 1; edge_number <= edges; edge_number++) begin
                    clk = 1'b1;
                    #(period_ns / 4);
                    $display("edge %0d buf_en=%b sel_075=%b sel_150=%b sel_300=%b sel_out=%b sel_mid=%b strobe=%b done=%b",
                             edge_number, buf_en, sel_075, sel_150, sel_300, sel_out, sel_mid, strobe, done);
                    #(period_ns / 4) clk = 1'b0;
                    #(period_ns / 2);
                end
                $finish;
            end
        join
    end

endmodule
