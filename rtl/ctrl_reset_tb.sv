// Reset test of ctrl, unknown outputs from the first reset on
`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD = 100.0;

    logic clk = 1'b1;
    logic rst_n;
    logic [1:0] gain;
    logic sw2;
    logic sw2_n;
    logic sw34;
    logic sw34_n;
    logic gain_q1;
    logic gain_q0;

    ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .gain1(gain[1]),
        .gain0(gain[0]),
        .sw2(sw2),
        .sw2_n(sw2_n),
        .sw34(sw34),
        .sw34_n(sw34_n),
        .gain_q1(gain_q1),
        .gain_q0(gain_q0)
    );

    always #(PERIOD / 2) clk = ~clk;

    // count from just after the first assertion
    logic counting = 1'b0;
    int   samples = 0;
    int   unknown_outputs = 0;

    initial begin
        wait (rst_n === 1'b0);
        #1 counting = 1'b1;
    end

    function automatic int unknown(input logic level);
        return (level !== 1'b0 && level !== 1'b1) ? 1 : 0;
    endfunction

    always @(clk)
        if (counting) begin
            samples += 6;
            unknown_outputs += unknown(sw2) + unknown(sw2_n) + unknown(sw34) + unknown(sw34_n)
                               + unknown(gain_q1) + unknown(gain_q0);
        end

    // rst_n and GAIN unknown at power-up, CLK already running
    initial begin
        #130 rst_n = 1'b0;
        #300 gain = 2'b10;
        #100 rst_n = 1'b1;

        #430 gain = 2'b01;
        #700 gain = 2'b11;
        #700 gain = 2'b00;

        // reset again in p2, released in p1
        #315 rst_n = 1'b0;
        #235 gain = 2'b10;
        #210 rst_n = 1'b1;
        #430 gain = 2'b01;
        #900;

        if (samples == 0) $fatal(1, "ctrl_reset_tb: no output was sampled");
        $display("ctrl_reset_tb: %0d output samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
