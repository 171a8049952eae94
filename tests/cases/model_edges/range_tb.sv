// Model edge case: points inside and outside the compared range of params_narrow.txt, each after its own marker
`timescale 1ns/1ps

module range_tb;

    real amplitude, load;
    wire real vout, vmid;

    kash_rectifier dut (.amplitude_v(amplitude), .load_ohm(load), .vout_v(vout), .vmid_v(vmid));

    task automatic point(input string name, input real point_amplitude, input real point_load);
        $display("point %s", name);
        amplitude = point_amplitude;
        load = point_load;
        #1 $display("vout_%s = %.9g", name, vout);
    endtask

    initial begin
        point("inside", 0.2, 1.5e6);
        point("heavy", 0.2, 0.75e6);
        point("light", 0.2, 3e6);
        point("high", 0.22, 1.5e6);
        point("low", 0.18, 1.5e6);
        $finish;
    end

endmodule
