// Model edge case: inputs set only by declaration initializers
`timescale 1ns/1ps

module initializer_tb;

    real amplitude = 0.2;
    real load = 1.5e6;
    wire real vout, vmid;

    kash_rectifier dut (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));

    initial #1 begin
        $display("vout = %.9g", vout);
        $display("vmid = %.9g", vmid);
        $finish;
    end

endmodule
