// Bench that does not compile

module broken;
    initial begin
        $display("cal_ctrl bench")
    end
endmodule
