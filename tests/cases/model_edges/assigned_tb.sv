// Model edge case: inputs driven by continuous assignments from constants
`timescale 1ns/1ps

module assigned_tb;

    wire real amplitude, load, vout, vmid;

    assign amplitude = 0.2;
    assign load = 1.5e6;

    kash_rectifier dut (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));

    initial #1 begin
        $display("vout = %.9g", vout);
        $display("vmid = %.9g", vmid);
        $finish;
    end

endmodule
