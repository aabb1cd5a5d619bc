// Calibration controller for d_cosim

// Keep the unit equal to the precision, because the Icarus shim converts
// simulator ticks to seconds with one of them and a mismatch scales time.
`timescale 1ps / 1ps

module cal_ctrl_cosim (
    input  wire [2:0] logic_in,
    output wire [9:0] logic_out
);

    wire [5:0] code;
    wire       shunt;
    wire       swap;
    wire       cmp_clk;
    wire       done;

    // The shim maps the first node of each bridge vector to the top bit
    cal_ctrl controller (
        .clk     (logic_in[2]),
        .start   (logic_in[1]),
        .cmp     (logic_in[0]),
        .code    (code),
        .shunt   (shunt),
        .swap    (swap),
        .cmp_clk (cmp_clk),
        .done    (done)
    );

    assign logic_out = {code, shunt, swap, cmp_clk, done};

endmodule
