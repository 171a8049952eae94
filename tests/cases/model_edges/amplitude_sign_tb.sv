// Model edge case: the link amplitude with either sign, in the order given by FIRST
`timescale 1ns/1ps

module amplitude_sign_tb;

    real amplitude, load;
    wire real vout, vmid;

    kash_rectifier dut (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));

    initial begin
        load = 1.5e6;
        amplitude = `FIRST;
        #1 $display("vout_first = %.9g", vout);
        amplitude = -(`FIRST);
        #1 $display("vout_second = %.9g", vout);
        $finish;
    end

endmodule
