// Model sweep for the datasheet: output against load at each link amplitude
`timescale 1ns/1ps

module kash_sweep_tb;

    localparam integer LOADS = 13;

    real amplitude, load;
    wire real vout, vmid;
    integer step, point;
    real loads [0:LOADS-1];

    kash_rectifier rectifier (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));

    // a residue under 0.1 uV would print as -0.0000
    function automatic real tidy(input real millivolts);
        tidy = millivolts < 1e-4 && millivolts > -1e-4 ? 0.0 : millivolts;
    endfunction

    // 47 kOhm to 20 MOhm, the range that make model-record compares, with the bank's three codes
    initial begin
        loads = '{47e3, 100e3, 220e3, 470e3, 0.75e6, 1.0e6, 1.5e6, 2.2e6, 3.0e6, 4.7e6, 5.0e6, 10e6, 20e6};
        $display("# amplitude_mv load_ohm vout_mv vmid_mv");
        for (step = 0; step <= 8; step = step + 1) begin
            amplitude = (100.0 + 25.0 * step) / 1000.0;
            for (point = 0; point < LOADS; point = point + 1) begin
                load = loads[point];
                #1 $display("%6.1f %11.4e %9.4f %9.4f", 1e3 * amplitude, load, 1e3 * vout, tidy(1e3 * vmid));
            end
        end
        $finish;
    end

endmodule
