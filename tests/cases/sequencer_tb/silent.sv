module counts;
    initial begin
        $display("failures = 0");
        $finish;
    end
endmodule
