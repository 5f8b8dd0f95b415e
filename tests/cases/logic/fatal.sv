module fatal;
    initial begin
        #10;
        $display("cases = 1");
        $display("checks = 2");
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
