// Model edge case: loads of zero and below
`timescale 1ns/1ps

module bad_load_tb;

    real amplitude, load;
    wire real vout, vmid;

    kash_rectifier dut (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));

    initial begin
        amplitude = 0.2;
        load = `BAD_LOAD;
        #1 $display("vout = %.9g", vout);
        $display("vmid = %.9g", vmid);
        $finish;
    end

endmodule
