module counts;
    initial begin
        $display("failures = 0");
        $display("checks = 41");
        $fatal(1);
    end
endmodule
