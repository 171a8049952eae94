module counts;
    initial begin
        $display("failures = 3");
        $display("checks = 41");
        $finish;
    end
endmodule
