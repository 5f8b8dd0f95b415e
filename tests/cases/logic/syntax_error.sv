module syntax_error;
    initial begin
        $display("cases = 1")
    end
endmodule
