// Self-checking testbench of kash_sequencer around the rectifier model
`timescale 1ns/1ps

module kash_sequencer_tb;

    localparam real PERIOD_NS = 40_000.0;
    localparam real EDGE_NS = 5.0;
    localparam real STOP_NS = 1_000_000.0;
    localparam real RAIL_V = 1.8;
    localparam real AMPLITUDE_V = 0.2;
    localparam real SEGMENT_OHM = 0.75e6;
    localparam real TOLERANCE_V = 10e-6;
    localparam int SETTLE = 18;
    localparam int BIAS_WAIT = 4;
    localparam int START_LATENCY = 3;
    localparam int READINGS = 5;
    localparam int MAX_STROBES = 16;
    localparam int SEQUENCE_CLOCKS = 400;
    localparam int AFTER_DONE_CLOCKS = 30;
    localparam int REPORT_LIMIT = 40;
    localparam real RESET_WINDOW_NS = 20.0;

    // code and node of each reading, as {sel_300, sel_150, sel_075} and {sel_mid, sel_out}
    function automatic logic [2:0] reading_load(input int k);
        case (k)
            0: return 3'b001;
            1: return 3'b010;
            2: return 3'b100;
            3: return 3'b010;
            default: return 3'b000;
        endcase
    endfunction

    function automatic logic [1:0] reading_mux(input int k);
        return (k == 3) ? 2'b10 : 2'b01;
    endfunction

    // run settings
    int powerup_states = 32768;
    integer seed = 20261224;

    function automatic logic random_bit();
        return $random(seed) & 1;
    endfunction

    // counts
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= REPORT_LIMIT) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // sequencer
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
    wire [2:0] load_code = {sel_300, sel_150, sel_075};
    wire [1:0] mux_code = {sel_mid, sel_out};

    // rectifier and test path
    localparam real OPEN_OHM = 1.0e30;
    real amplitude_v = 0.0;
    real load_ohm, vout_v, vmid_v, test_out_v;
    real model_load_ohm = OPEN_OHM;
    bit sweeping = 0;

    // The power-up sweep judges the logic alone, so the model sees an open load
    // through it, because each change of load costs the model a period solve.
    // The initializer gives the model an open load at time zero, before the
    // bank's decode has run.
    always @(load_ohm or sweeping) model_load_ohm = sweeping ? OPEN_OHM : load_ohm;

    kash_rectifier rectifier (
        .amplitude_v(amplitude_v),
        .load_ohm(model_load_ohm),
        .vout_v(vout_v),
        .vmid_v(vmid_v)
    );

    test_path #(.SEGMENT_OHM(SEGMENT_OHM)) path (
        .sel_075(sel_075),
        .sel_150(sel_150),
        .sel_300(sel_300),
        .sel_out(sel_out),
        .sel_mid(sel_mid),
        .buf_en(buf_en),
        .vout_v(vout_v),
        .vmid_v(vmid_v),
        .load_ohm(load_ohm),
        .test_out_v(test_out_v)
    );

    // A second model instance gives the value each reading should hold, with
    // its load set straight from the reading's code.
    real reference_load_ohm = OPEN_OHM;
    real reference_vout_v, reference_vmid_v;
    real expected_v [READINGS];

    kash_rectifier reference (
        .amplitude_v(amplitude_v),
        .load_ohm(reference_load_ohm),
        .vout_v(reference_vout_v),
        .vmid_v(reference_vmid_v)
    );

    function automatic real code_ohm(input logic [2:0] code);
        if (code[0]) return SEGMENT_OHM;
        if (code[1]) return 2.0 * SEGMENT_OHM;
        if (code[2]) return 4.0 * SEGMENT_OHM;
        return OPEN_OHM;
    endfunction

    // tester clock
    // Each edge ramps over 5 ns and the logic sees it at half the rail.
    real clock_v = 0.0;
    bit stop_in_strobes = 0;
    bit stop_high = 0;
    bit stop_low = 0;
    bit clock_stopped = 0;
    int stops = 0;

    assign clk = clock_v >= RAIL_V / 2.0;

    task automatic ramp(input real target);
        real from_v = clock_v;
        for (int step = 1; step <= 10; step++) begin
            #(EDGE_NS / 10.0);
            clock_v = from_v + (target - from_v) * step / 10.0;
        end
    endtask

    always begin
        ramp(RAIL_V);
        #(PERIOD_NS / 2.0 - EDGE_NS);
        if (stop_high) begin
            stop_high = 0;
            hold_clock("high");
        end
        ramp(0.0);
        #(PERIOD_NS / 2.0 - EDGE_NS);
        if (stop_low) begin
            stop_low = 0;
            hold_clock("low");
        end
    end

    // stopped clock
    logic [7:0] outputs_at_stop;
    real test_out_at_stop;
    int hold_changes = 0;
    int resets = 0;

    always @(negedge rst_n) resets++;
    always @(outputs) if (clock_stopped) hold_changes++;
    always @(test_out_v) if (clock_stopped) hold_changes++;

    task automatic hold_clock(input string level);
        int resets_before = resets;
        outputs_at_stop = outputs;
        test_out_at_stop = test_out_v;
        hold_changes = 0;
        clock_stopped = 1;
        #(STOP_NS);
        clock_stopped = 0;
        stops++;

        // A reset during the stop is judged by its own scenario.
        if (resets == resets_before)
            check(hold_changes == 0 && outputs === outputs_at_stop && test_out_v == test_out_at_stop
                  && outputs_at_stop[1] === 1'b1,
                  $sformatf("outputs and test_out held with the clock stopped %s in a strobe (%0d changes)",
                            level, hold_changes));
    endtask

    // clock count
    int cycle = 0;
    int clock_edges = 0;

    always @(posedge clk) cycle++;
    always @(clk) clock_edges++;

    // mux overlap at every change of either select
    // An overlap counts even when it lasts no simulated time. None is counted
    // while a power-up state is being loaded.
    bit depositing = 0;
    int overlaps = 0;
    int swaps = 0;

    always @(sel_out or sel_mid)
        if (!depositing && sel_out === 1'b1 && sel_mid === 1'b1) overlaps++;

    // switch closing while rst_n is low
    int reset_closes = 0;

    always @(posedge sel_075 or posedge sel_150 or posedge sel_300 or posedge sel_out or posedge sel_mid)
        if (!depositing && rst_n === 1'b0) reset_closes++;

    // sequence record
    bit recording = 0;
    int start_cycle, buffer_cycle, mux_cycle, done_cycle, last_make_cycle;
    int double_loads, same_edge_switches, bias_errors, buffer_errors, done_errors, idle_errors;
    int strobe_count;
    int strobe_cycle [MAX_STROBES];
    int strobe_width [MAX_STROBES];
    int settle_clocks [MAX_STROBES];
    real strobe_value [MAX_STROBES];
    logic [2:0] strobe_load [MAX_STROBES];
    logic [1:0] strobe_mux [MAX_STROBES];
    logic [2:0] load_before;
    logic [1:0] mux_before;
    realtime last_rise = 0.0;
    int stray_changes;

    task automatic clear_record();
        start_cycle = -1;
        buffer_cycle = -1;
        mux_cycle = -1;
        done_cycle = -1;
        last_make_cycle = -1;
        double_loads = 0;
        same_edge_switches = 0;
        bias_errors = 0;
        buffer_errors = 0;
        done_errors = 0;
        idle_errors = 0;
        stray_changes = 0;
        strobe_count = 0;
        for (int k = 0; k < MAX_STROBES; k++) begin
            strobe_cycle[k] = -1;
            strobe_width[k] = -1;
            settle_clocks[k] = -1;
            strobe_value[k] = 0.0;
            strobe_load[k] = 'x;
            strobe_mux[k] = 'x;
        end
        load_before = load_code;
        mux_before = mux_code;
    endtask

    // Every output comes from a flop or a decode of flops, so it can move only
    // just after a rising edge or at a reset.
    realtime rise_times [$];

    always @(posedge clk) begin
        last_rise = $realtime;
        rise_times.push_back($realtime);
        if (rise_times.size() > 64) void'(rise_times.pop_front());
    end

    // rising edges at or after a time, the edge being where clk crosses half the rail
    function automatic int cycle_since(input realtime from);
        int count = 0;
        foreach (rise_times[index]) if (rise_times[index] >= from) count++;
        return count;
    endfunction
    always @(outputs) if (recording && rst_n === 1'b1 && $realtime - last_rise > 100.0) stray_changes++;

    // two closed loads at any moment
    always @(load_code)
        if (recording && (int'(sel_075 === 1'b1) + int'(sel_150 === 1'b1) + int'(sel_300 === 1'b1)) > 1)
            double_loads++;

    // Outputs move only just after a rising edge or at a reset, so one sample at
    // each falling edge sees every clock's code.
    always @(negedge clk) begin
        if (recording) begin
            logic [2:0] load_made, load_broken;
            logic [1:0] mux_made, mux_broken;
            load_made = load_code & ~load_before;
            load_broken = load_before & ~load_code;
            mux_made = mux_code & ~mux_before;
            mux_broken = mux_before & ~mux_code;

            // break before make
            if (|load_made && |load_broken) same_edge_switches++;
            if (|mux_made && |mux_broken) same_edge_switches++;
            if (|load_made || |mux_made) last_make_cycle = cycle;

            // idle, bias wait, sequence and done
            if (buffer_cycle < 0 && buf_en === 1'b1) buffer_cycle = cycle;
            if (mux_cycle < 0 && mux_code !== 2'b00) mux_cycle = cycle;
            if (done_cycle < 0 && done === 1'b1) done_cycle = cycle;

            if (buffer_cycle < 0 && outputs !== 8'b0) idle_errors++;
            if (buffer_cycle >= 0 && strobe_count == 0 && {load_code, mux_code} !== 5'b001_01) bias_errors++;
            if (buffer_cycle >= 0 && done_cycle < 0 && buf_en !== 1'b1) buffer_errors++;
            if (done_cycle >= 0 && {load_code, mux_code, buf_en, strobe, done} !== 8'b00000001) done_errors++;
        end
        if ((mux_before == 2'b01 && mux_code == 2'b10) || (mux_before == 2'b10 && mux_code == 2'b01)) swaps++;
        load_before = load_code;
        mux_before = mux_code;
    end

    always @(posedge strobe) begin
        if (recording) begin
            int k;
            k = strobe_count;
            strobe_count++;
            if (stop_in_strobes) begin
                stop_high = 1;
                stop_low = 1;
            end
            if (k < MAX_STROBES) begin
                strobe_cycle[k] = cycle;
                settle_clocks[k] = cycle - last_make_cycle;
                #1000;
                strobe_value[k] = test_out_v;
                strobe_load[k] = load_code;
                strobe_mux[k] = mux_code;
            end
        end
    end

    always @(negedge strobe)
        if (recording && strobe_count > 0 && strobe_count <= MAX_STROBES)
            strobe_width[strobe_count - 1] = cycle - strobe_cycle[strobe_count - 1];

    // tester steps
    task automatic at_falling_edge(input int clocks);
        repeat (clocks) @(negedge clk);
        #1000;
    endtask

    task automatic between_edges();
        @(posedge clk);
        #13_000;
    endtask

    task automatic reset_sequencer();
        at_falling_edge(1);
        start = 1'b0;
        rst_n = 1'b0;
        at_falling_edge(3);
        rst_n = 1'b1;
    endtask

    // Asserted well away from any clock edge, so the outputs can only follow
    // through the asynchronous path.
    task automatic reset_now(input string where);
        int edges = clock_edges;
        rst_n = 1'b0;
        #(RESET_WINDOW_NS);
        check(outputs === 8'b0 && test_out_v == 0.0 && clock_edges == edges,
              $sformatf("%s: every output at its reset value %0.0f ns after rst_n falls, outputs %b",
                        where, RESET_WINDOW_NS, outputs));
    endtask

    task automatic wait_done_or_timeout(input int clocks);
        for (int n = 0; n < clocks && done !== 1'b1; n++) @(negedge clk);
    endtask

    // whole sequence
    task automatic check_sequence(input string name);
        int relative [READINGS];
        int spacing_errors;
        string spacing = "";

        check(strobe_count == READINGS, $sformatf("%s: %0d strobes, %0d expected", name, strobe_count, READINGS));
        check(done_cycle >= 0, $sformatf("%s: done raised", name));
        check(idle_errors == 0, $sformatf("%s: every output low before the sequence starts", name));
        check(buffer_cycle == start_cycle + START_LATENCY,
              $sformatf("%s: buf_en rises on the third clock after start (start %0d, buf_en %0d)",
                        name, start_cycle, buffer_cycle));
        // The bias wait and the first reading's open, select and close steps keep one code.
        check(bias_errors == 0 && mux_cycle == buffer_cycle,
              $sformatf("%s: 0.75 MOhm and vout selected with buf_en through the bias wait (mux from clock %0d, buf_en %0d, %0d errors)",
                        name, mux_cycle, buffer_cycle, bias_errors));
        check(stray_changes == 0,
              $sformatf("%s: outputs change only just after a rising clock edge (%0d changes elsewhere)",
                        name, stray_changes));
        check(buffer_errors == 0, $sformatf("%s: buf_en high from start to done", name));
        check(same_edge_switches == 0 && double_loads == 0,
              $sformatf("%s: break before make (%0d same-edge switches, %0d double loads)",
                        name, same_edge_switches, double_loads));

        for (int k = 0; k < READINGS; k++) begin
            check(strobe_load[k] === reading_load(k) && strobe_mux[k] === reading_mux(k),
                  $sformatf("%s: reading %0d code %b node %b, expected %b and %b",
                            name, k, strobe_load[k], strobe_mux[k], reading_load(k), reading_mux(k)));
            check(strobe_value[k] - expected_v[k] <= TOLERANCE_V && expected_v[k] - strobe_value[k] <= TOLERANCE_V,
                  $sformatf("%s: reading %0d is %0.6f V, model gives %0.6f V",
                            name, k, strobe_value[k], expected_v[k]));
            check(settle_clocks[k] == (k == 0 ? BIAS_WAIT + 3 + SETTLE : SETTLE),
                  $sformatf("%s: reading %0d strobed %0d clocks after its code closed", name, k, settle_clocks[k]));
            check(strobe_width[k] == 1, $sformatf("%s: strobe %0d lasts %0d clocks", name, k, strobe_width[k]));
            relative[k] = strobe_cycle[k] - buffer_cycle;
        end

        check(done_cycle == strobe_cycle[READINGS - 1] + 1,
              $sformatf("%s: done rises as the last strobe falls", name));
        check(done_errors == 0,
              $sformatf("%s: every switch open, buf_en low and done high after the sequence (%0d errors)",
                        name, done_errors));

        // Each reading takes its open, select and close steps, the settle wait and the strobe.
        spacing_errors = 0;
        for (int k = 0; k < READINGS; k++) begin
            if (relative[k] != BIAS_WAIT + 3 + SETTLE + k * (SETTLE + 4)) spacing_errors++;
            spacing = {spacing, $sformatf(" %0d", relative[k])};
        end
        check(spacing_errors == 0, $sformatf("%s: strobes at clocks%s after buf_en", name, spacing));
    endtask

    typedef enum {HELD, PULSED, RESET_IN_BIAS, RESET_IN_SETTLE, RESET_IN_STOP_HIGH, RESET_IN_STOP_LOW,
                  RESET_IN_READING} start_mode_t;

    task automatic run_sequence(input string name, input start_mode_t mode, input int reset_reading = 0);
        int overlaps_before = overlaps;
        int closes_before = reset_closes;

        reset_sequencer();
        clear_record();
        recording = 1;

        at_falling_edge(3);
        start = 1'b1;
        start_cycle = cycle;

        case (mode)
            HELD: begin
                wait_done_or_timeout(SEQUENCE_CLOCKS);
                at_falling_edge(AFTER_DONE_CLOCKS);
            end

            // one-clock pulses, the second in the settle wait of the second reading
            PULSED: begin
                at_falling_edge(1);
                start = 1'b0;
                at_falling_edge(40);
                start = 1'b1;
                at_falling_edge(1);
                start = 1'b0;
                wait_done_or_timeout(SEQUENCE_CLOCKS);
                at_falling_edge(5);
                start = 1'b1;
                at_falling_edge(1);
                start = 1'b0;
                at_falling_edge(AFTER_DONE_CLOCKS);
            end

            RESET_IN_BIAS: begin
                at_falling_edge(3);
                between_edges();
                reset_now({name, ", in the bias wait"});
            end

            // five clocks after the reading's code closes
            RESET_IN_SETTLE: begin
                for (int n = 0; n < SEQUENCE_CLOCKS && !(strobe_count == reset_reading
                     && {load_code, mux_code} === {reading_load(reset_reading), reading_mux(reset_reading)}); n++)
                    @(negedge clk);
                at_falling_edge(5);
                check(strobe_count == reset_reading && strobe === 1'b0
                      && {load_code, mux_code} === {reading_load(reset_reading), reading_mux(reset_reading)},
                      $sformatf("%s: settle wait and code of reading %0d before the reset", name, reset_reading));
                between_edges();
                reset_now($sformatf("%s, in the settle wait of reading %0d", name, reset_reading));
            end

            // We wake at each stop as well as at each falling edge, because the
            // high stop is over before the strobe's first falling edge. A reset
            // in the high stop also cancels the low stop planned for that strobe.
            RESET_IN_STOP_HIGH, RESET_IN_STOP_LOW: begin
                logic level;
                string where;
                level = mode == RESET_IN_STOP_HIGH;
                where = level ? "high" : "low";
                for (int n = 0; n < SEQUENCE_CLOCKS
                     && !(strobe_count > reset_reading && clock_stopped && clk === level); n++)
                    @(negedge clk or posedge clock_stopped);
                #(STOP_NS / 2.0);
                check(clock_stopped && clk === level && strobe === 1'b1
                      && {load_code, mux_code} === {reading_load(reset_reading), reading_mux(reset_reading)},
                      $sformatf("%s: clock stopped %s in the strobe of reading %0d before the reset",
                                name, where, reset_reading));
                reset_now($sformatf("%s, in the strobe of reading %0d with the clock stopped %s",
                                    name, reset_reading, where));
                stop_low = 0;
            end

            // halfway through the strobe clock, with the reading's code closed
            RESET_IN_READING: begin
                for (int n = 0; n < SEQUENCE_CLOCKS && strobe_count <= reset_reading; n++) @(negedge clk);
                #1000;
                check(strobe === 1'b1 && {load_code, mux_code} === {reading_load(reset_reading), reading_mux(reset_reading)},
                      $sformatf("%s: strobe and code of reading %0d before the reset", name, reset_reading));
                reset_now($sformatf("%s, in the strobe of reading %0d", name, reset_reading));
            end
        endcase

        recording = 0;
        start = 1'b0;
        check(overlaps == overlaps_before, $sformatf("%s: sel_out and sel_mid never high together", name));
        check(reset_closes == closes_before,
              $sformatf("%s: no switch closes while rst_n is low (%0d closed)", name, reset_closes - closes_before));
        if (mode == HELD || mode == PULSED) check_sequence(name);
        else run_sequence({name, ", then a full sequence"}, HELD);
    endtask

    // start across the clock period
    // start rises at a set offset from a rising clock edge, finely near the
    // edge and coarsely elsewhere. Within START_WINDOW_NS of the edge the
    // synchronizer may take it on that edge or the next, so buf_en may come a
    // clock early or late; farther away it must come on the third edge. Every
    // output must then follow the normal sequence up to the first strobe. The
    // cell models give only the flops a unit delay, so the netlist's own gate
    // delays are not in this sweep; that start enters one flop is checked on
    // the netlist.
    localparam real START_WINDOW_NS = 10.0;

    real offsets [$];

    task automatic start_sweep();
        int off = 0, near = 0, splits = 0, lost = 0;
        real worst_offset = 0.0;

        for (real offset = -20.0; offset <= 20.0; offset += 0.25) offsets.push_back(offset);
        for (int step = -19; step < 20; step++) if (step != 0) offsets.push_back(step * 1000.0);

        sweeping = 1;
        foreach (offsets[index]) begin
            real offset = offsets[index];
            realtime edge_time, start_time;
            int edges, buffer_edge, strobe_edge;
            bit split = 0;

            reset_sequencer();
            at_falling_edge(3);
            @(posedge clk);
            edge_time = $realtime;
            #(PERIOD_NS + offset);
            start = 1'b1;
            start_time = $realtime;

            // rising edges counted from start, and the edge after which each output moved
            edges = 0;
            buffer_edge = -1;
            strobe_edge = -1;
            while (edges < START_LATENCY + BIAS_WAIT + 3 + SETTLE + 3 && strobe_edge < 0) begin
                @(negedge clk);
                edges = cycle_since(start_time);
                if (buffer_edge < 0 && (buf_en === 1'b1 || sel_075 === 1'b1 || sel_out === 1'b1)) begin
                    buffer_edge = edges;
                    split = {buf_en, sel_075, sel_out, sel_mid} !== 4'b1110;
                end
                if (strobe_edge < 0 && strobe === 1'b1) strobe_edge = edges;
            end
            start = 1'b0;

            if (split) splits++;
            if (buffer_edge < 0 || strobe_edge - buffer_edge != BIAS_WAIT + 3 + SETTLE) lost++;
            else if (buffer_edge != START_LATENCY && offset > -START_WINDOW_NS && offset < START_WINDOW_NS
                     && (buffer_edge == START_LATENCY - 1 || buffer_edge == START_LATENCY + 1)) near++;
            else if (buffer_edge != START_LATENCY) begin
                off++;
                worst_offset = offset;
            end
        end
        sweeping = 0;

        check(splits == 0, $sformatf("start at %0d offsets: buf_en, sel_075 and sel_out rise on one edge (%0d split)",
                                     offsets.size(), splits));
        check(lost == 0, $sformatf("start at %0d offsets: first strobe on time after buf_en (%0d lost)",
                                   offsets.size(), lost));
        check(off == 0, $sformatf("start at %0d offsets: buf_en on the third edge after start (%0d off, last at %0.2f ns)",
                                  offsets.size(), off, worst_offset));
        $display("start offsets: %0d, taken a clock early or late near the edge: %0d", offsets.size(), near);
    endtask

    // power-up states
    // Each flop is set to a state it could wake up in, then the tester clocks
    // with rst_n high and low. The RTL sweeps every value of its control
    // registers, the netlist random values of all its flops.
    logic [63:0] powerup_bits;
    int flop_count = 0;
    int deposit_misses = 0;

`ifdef GATE_NETLIST
    // The cell models keep their state in a primitive, so each flop loads its
    // value through its own D and clock pins while its asynchronous input is
    // held inactive. The list of flops is written from the netlist.
    `define RESET_FLOP(index, name) flop_count++;
    `define SET_FLOP(index, name) flop_count++;
    `define PLAIN_FLOP(index, name) flop_count++;
    task automatic count_flops();
        flop_count = 0;
        `include "netlist_flops.svh"
    endtask
    `undef RESET_FLOP
    `undef SET_FLOP
    `undef PLAIN_FLOP

    `define HOLD(index, name) \
        if (powerup_bits[index]) force dut.name.D = 1'b1; else force dut.name.D = 1'b0; \
        force dut.name.CLK = 1'b0;
    `define RESET_FLOP(index, name) `HOLD(index, name) force dut.name.RESET = 1'b0;
    `define SET_FLOP(index, name) `HOLD(index, name) force dut.name.SET = 1'b0;
    `define PLAIN_FLOP(index, name) `HOLD(index, name)
    task automatic hold_flops();
        `include "netlist_flops.svh"
    endtask
    `undef RESET_FLOP
    `undef SET_FLOP
    `undef PLAIN_FLOP

    `define RESET_FLOP(index, name) force dut.name.CLK = 1'b1;
    `define SET_FLOP(index, name) force dut.name.CLK = 1'b1;
    `define PLAIN_FLOP(index, name) force dut.name.CLK = 1'b1;
    task automatic clock_flops();
        `include "netlist_flops.svh"
    endtask
    `undef RESET_FLOP
    `undef SET_FLOP
    `undef PLAIN_FLOP

    `define RELEASE(index, name) \
        release dut.name.D; \
        release dut.name.CLK;
    `define RESET_FLOP(index, name) `RELEASE(index, name)
    `define SET_FLOP(index, name) `RELEASE(index, name)
    `define PLAIN_FLOP(index, name) `RELEASE(index, name)
    task automatic release_flops();
        `include "netlist_flops.svh"
    endtask
    `undef RESET_FLOP
    `undef SET_FLOP
    `undef PLAIN_FLOP

    `define READ_BACK(index, name) if (dut.name.Q !== powerup_bits[index]) deposit_misses++;
    `define RESET_FLOP(index, name) `READ_BACK(index, name)
    `define SET_FLOP(index, name) `READ_BACK(index, name)
    `define PLAIN_FLOP(index, name) `READ_BACK(index, name)
    task automatic read_back_flops();
        `include "netlist_flops.svh"
    endtask
    `undef RESET_FLOP
    `undef SET_FLOP
    `undef PLAIN_FLOP

    `define RESET_FLOP(index, name) release dut.name.RESET;
    `define SET_FLOP(index, name) release dut.name.SET;
    `define PLAIN_FLOP(index, name)
    task automatic release_asynchronous_inputs();
        `include "netlist_flops.svh"
    endtask
    `undef RESET_FLOP
    `undef SET_FLOP
    `undef PLAIN_FLOP

    task automatic draw_powerup_state(input int index);
        for (int bit_index = 0; bit_index < 64; bit_index++) powerup_bits[bit_index] = random_bit();
    endtask

    task automatic deposit_powerup_state();
        depositing = 1;
        hold_flops();
        #1 clock_flops();
        #1 release_flops();
        #1 read_back_flops();
        release_asynchronous_inputs();
        #1 depositing = 0;
    endtask
`else
    // Bits 0 to 14 hold reset_sync, state, count, reading, mux_enable and
    // mux_select in turn and take every value; the output flops and the start
    // synchronizer are random.
    task automatic count_flops();
        flop_count = 23;
    endtask

    task automatic draw_powerup_state(input int index);
        powerup_bits = '0;
        powerup_bits[14:0] = index[14:0];
        for (int bit_index = 15; bit_index < 23; bit_index++) powerup_bits[bit_index] = random_bit();
    endtask

    task automatic deposit_powerup_state();
        depositing = 1;
        dut.reset_sync = powerup_bits[1:0];
        case (powerup_bits[4:2])
            3'd0: dut.state = dut.IDLE;
            3'd1: dut.state = dut.BIAS;
            3'd2: dut.state = dut.OPEN;
            3'd3: dut.state = dut.SELECT;
            3'd4: dut.state = dut.CLOSE;
            3'd5: dut.state = dut.SETTLING;
            3'd6: dut.state = dut.READING;
            3'd7: dut.state = dut.FINISHED;
        endcase
        dut.count = powerup_bits[9:5];
        dut.reading = powerup_bits[12:10];
        dut.mux_enable = powerup_bits[13];
        dut.mux_select = powerup_bits[14];
        dut.sel_075 = powerup_bits[15];
        dut.sel_150 = powerup_bits[16];
        dut.sel_300 = powerup_bits[17];
        dut.buf_en = powerup_bits[18];
        dut.strobe = powerup_bits[19];
        dut.done = powerup_bits[20];
        dut.start_sync = powerup_bits[22:21];
        if ({dut.mux_select, dut.mux_enable, dut.reading, dut.count, dut.state, dut.reset_sync} !== powerup_bits[14:0])
            deposit_misses++;
        #1 depositing = 0;
    endtask
`endif

    task automatic powerup_sweep(input int states);
        int overlap_states = 0;
        int reset_misses = 0;
        int release_misses = 0;
        int reset_probe;

        count_flops();
        sweeping = 1;
        deposit_misses = 0;
        swaps = 0;
        rst_n = 1'b1;
        start = 1'b0;
        for (int index = 0; index < states; index++) begin
            int overlaps_before = overlaps;

            at_falling_edge(1);
            draw_powerup_state(index);
            deposit_powerup_state();
            load_before = load_code;
            mux_before = mux_code;

            // run with rst_n high, start at random
            repeat (4) begin
                at_falling_edge(1);
                start = random_bit();
            end

            // asynchronous reset, held for two clocks, then released
            between_edges();
            reset_probe = clock_edges;
            rst_n = 1'b0;
            #(RESET_WINDOW_NS);
            if (outputs !== 8'b0 || clock_edges != reset_probe) reset_misses++;
            start = 1'b0;
            at_falling_edge(2);
            rst_n = 1'b1;
            at_falling_edge(3);
            if (outputs !== 8'b0) release_misses++;

            if (overlaps != overlaps_before) begin
                overlap_states++;
                if (overlap_states <= 5)
                    $display("power-up state %0d (%h): sel_out and sel_mid high together", index, powerup_bits);
            end
        end

        sweeping = 0;
        check(flop_count > 0, "power-up sweep found flops to set");
        check(deposit_misses == 0, $sformatf("power-up states taken by the flops (%0d of %0d missed)",
                                             deposit_misses, states));
        check(overlap_states == 0, $sformatf("sel_out and sel_mid never high together from %0d power-up states (%0d overlapped)",
                                             states, overlap_states));
        check(reset_misses == 0, $sformatf("asynchronous reset from %0d power-up states (%0d missed)",
                                           states, reset_misses));
        check(release_misses == 0, $sformatf("outputs at reset values after release from %0d power-up states (%0d missed)",
                                             states, release_misses));
        check(swaps == 0, $sformatf("mux never moved between vout and vmid on one edge from %0d power-up states (%0d swaps)",
                                    states, swaps));
        $display("power-up states: %0d, flops: %0d", states, flop_count);
    endtask

    // run
    initial begin
        void'($value$plusargs("powerup_states=%d", powerup_states));
        void'($value$plusargs("seed=%d", seed));

        // link up, then the value of each reading from the model
        #1 amplitude_v = AMPLITUDE_V;
        for (int k = 0; k < READINGS; k++) begin
            #1 reference_load_ohm = code_ohm(reading_load(k));
            #1 expected_v[k] = reading_mux(k) == 2'b10 ? reference_vmid_v : reference_vout_v;
            $display("reading %0d: %0.6f V expected", k, expected_v[k]);
        end
        for (int k = 0; k < READINGS; k++)
            for (int j = k + 1; j < READINGS; j++)
                check(expected_v[k] > 0.0 && expected_v[j] > 0.0
                      && (expected_v[k] - expected_v[j] > 100.0 * TOLERANCE_V
                          || expected_v[j] - expected_v[k] > 100.0 * TOLERANCE_V),
                      $sformatf("model readings %0d and %0d positive and apart", k, j));

        stop_in_strobes = 1;
        run_sequence("start held, clock stopped in each strobe", HELD);
        stop_in_strobes = 0;
        check(stops == 2 * READINGS, $sformatf("clock stopped %0d times, twice in each strobe", stops));
        run_sequence("start held", HELD);
        run_sequence("start pulsed twice", PULSED);
        run_sequence("reset", RESET_IN_BIAS);
        run_sequence("reset", RESET_IN_SETTLE, 2);
        run_sequence("reset", RESET_IN_SETTLE, READINGS - 1);
        stop_in_strobes = 1;
        run_sequence("reset", RESET_IN_STOP_HIGH, 2);
        run_sequence("reset", RESET_IN_STOP_LOW, 2);
        run_sequence("reset", RESET_IN_STOP_HIGH, READINGS - 1);
        run_sequence("reset", RESET_IN_STOP_LOW, READINGS - 1);
        stop_in_strobes = 0;
        for (int k = 0; k < READINGS; k++) run_sequence("reset", RESET_IN_READING, k);
        start_sweep();
        powerup_sweep(powerup_states);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // A hung run ends without its counts, which the bench reports as a failure.
    initial begin
        #60_000_000_000.0;
        $display("testbench timed out");
        $fatal(1);
    end

endmodule
