// Test sequencer for the Kash rectifier.
// After start it enables the buffer, selects vout on the mux and loads vout with 0.75 MOhm for a
// bias wait, then takes five readings (vout at 0.75, 1.5 and 3.0 MOhm, vmid at 1.5 MOhm, then vout
// with every load open), each a settle wait followed by a strobe, and ends with every switch open
// and done high until the next reset. Every switch that leaves the code opens at least one clock
// before a new one closes, and every output comes from a flop or from a decode of flops, so all
// outputs hold while the tester stops clk. start reaches the state machine through a two-flop
// synchronizer.

module kash_sequencer #(
    parameter int BIAS_WAIT = 4,
    parameter int SETTLE = 18,
    parameter int STROBE = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic sel_075,
    output logic sel_150,
    output logic sel_300,
    output logic sel_out,
    output logic sel_mid,
    output logic buf_en,
    output logic strobe,
    output logic done
);

    localparam int LONGEST = (BIAS_WAIT > SETTLE) ? ((BIAS_WAIT > STROBE) ? BIAS_WAIT : STROBE)
                                                  : ((SETTLE > STROBE) ? SETTLE : STROBE);
    localparam int COUNT_BITS = $clog2(LONGEST + 1);
    localparam int READINGS = 5;

    typedef enum logic [2:0] {
        IDLE,
        BIAS,
        OPEN,
        SELECT,
        CLOSE,
        SETTLING,
        READING,
        FINISHED
    } state_t;

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0] reading;
    logic mux_enable;
    logic mux_select;

    // reset synchronizer
    // Asserted asynchronously, released two clocks after rst_n rises to avoid a
    // recovery race between the tester's reset and clock edges.
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // start synchronizer
    // start is the tester's and has no timing to clk, so it enters one flop
    // only and the state machine sees it two clocks later.
    logic [1:0] start_sync;
    logic start_seen;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) start_sync <= '0;
        else start_sync <= {start_sync[0], start};
    end

    assign start_seen = start_sync[1];

    // code of each reading
    // The last reading (4) closes no load, so only the mux and the buffer's
    // input load vout.
    logic next_075, next_150, next_300, next_select;

    always_comb begin
        next_075 = (reading == 3'd0);
        next_150 = (reading == 3'd1) || (reading == 3'd3);
        next_300 = (reading == 3'd2);
        next_select = (reading == 3'd3);
    end

    // mux decode
    // A single enable and select keep vout and vmid apart in any flop state.
    // mux_select has no reset and never moves on the edge that moves
    // mux_enable, so a reset or a step changes one input of the decode at a
    // time and neither select can pulse.
    assign sel_out = mux_enable & ~mux_select;
    assign sel_mid = mux_enable & mux_select;

    // mux select
    // It returns to vout in IDLE, ready for the bias wait, and takes the next
    // reading's node in SELECT, in both only while the mux is disabled.
    always_ff @(posedge clk) begin
        if (!mux_enable) begin
            if (state == IDLE) mux_select <= 1'b0;
            else if (state == SELECT) mux_select <= next_select;
        end
    end

    // sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            reading <= '0;
            sel_075 <= 1'b0;
            sel_150 <= 1'b0;
            sel_300 <= 1'b0;
            mux_enable <= 1'b0;
            buf_en <= 1'b0;
            strobe <= 1'b0;
            done <= 1'b0;
        end else begin
            unique case (state)
                // The mux closes on vout with the buffer, so test_out follows vout
                // through the bias wait. From an unreset power-up state the select
                // may still be on vmid, and start then waits a clock here.
                IDLE: begin
                    if (start_seen && !mux_enable && !mux_select) begin
                        state <= BIAS;
                        count <= COUNT_BITS'(BIAS_WAIT - 1);
                        reading <= '0;
                        buf_en <= 1'b1;
                        sel_075 <= 1'b1;
                        mux_enable <= 1'b1;
                    end
                end

                BIAS: begin
                    if (count == '0) state <= OPEN;
                    else count <= count - 1'b1;
                end

                // Open what the next code does not keep. A load that stays closed
                // (0.75 MOhm after the bias wait) is left alone.
                OPEN: begin
                    state <= SELECT;
                    sel_075 <= sel_075 & next_075;
                    sel_150 <= sel_150 & next_150;
                    sel_300 <= sel_300 & next_300;
                    mux_enable <= mux_enable & (mux_select == next_select);
                end

                // The select moves here, in its own block, only while the mux is
                // disabled. From an unreset power-up state the mux can arrive enabled,
                // and moving the select then would swap vout and vmid on one edge.
                SELECT: state <= CLOSE;

                CLOSE: begin
                    state <= SETTLING;
                    count <= COUNT_BITS'(SETTLE - 1);
                    sel_075 <= next_075;
                    sel_150 <= next_150;
                    sel_300 <= next_300;
                    mux_enable <= 1'b1;
                end

                SETTLING: begin
                    if (count == '0) begin
                        state <= READING;
                        count <= COUNT_BITS'(STROBE - 1);
                        strobe <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                READING: begin
                    if (count == '0) begin
                        strobe <= 1'b0;
                        if (reading == 3'(READINGS - 1)) begin
                            state <= FINISHED;
                            sel_075 <= 1'b0;
                            sel_150 <= 1'b0;
                            sel_300 <= 1'b0;
                            mux_enable <= 1'b0;
                            buf_en <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            state <= OPEN;
                            reading <= reading + 1'b1;
                        end
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                FINISHED: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
