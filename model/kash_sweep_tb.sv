// Model sweep for the datasheet: output against load at each link amplitude
`timescale 1ns/1ps

module kash_sweep_tb;

    real amplitude, load;
    wire real vout, vmid;
    integer step, point;

    kash_rectifier rectifier (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));

    // a residue under 0.1 uV would print as -0.0000
    function automatic real tidy(input real millivolts);
        tidy = millivolts < 1e-4 && millivolts > -1e-4 ? 0.0 : millivolts;
    endfunction

    // 1 kOhm to 40 MOhm, four loads a decade, then 40 MOhm itself and the bank's three codes
    initial begin
        $display("# amplitude_mv load_ohm vout_mv vmid_mv");
        for (step = 0; step <= 8; step = step + 1) begin
            amplitude = 0.1 + 0.025 * step;
            for (point = 0; point <= 22; point = point + 1) begin
                case (point)
                    19: load = 40e6;
                    20: load = 0.75e6;
                    21: load = 1.5e6;
                    22: load = 3.0e6;
                    default: load = 1e3 * 10.0 ** (point / 4.0);
                endcase
                #1 $display("%6.1f %11.4e %9.4f %9.4f", 1e3 * amplitude, load, 1e3 * vout, tidy(1e3 * vmid));
            end
        end
        $finish;
    end

endmodule
