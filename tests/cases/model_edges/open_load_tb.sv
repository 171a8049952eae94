// Model edge case: an open load against the lightest compared load
`timescale 1ns/1ps

module open_load_tb;

    real amplitude, load;
    wire real vout, vmid;

    kash_rectifier dut (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));

    initial begin
        amplitude = 0.2;
        load = 20e6;
        #1 $display("vout_20meg = %.9g", vout);
        load = 1e30;
        #1 $display("vout_open = %.9g", vout);
        $finish;
    end

endmodule
