// Reset test of ctrl, unknown outputs from the first reset on
`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real PERIOD = 100.0;

    logic clk = 1'b1;
    logic rst_n;
    logic range_in;
    logic range_sw;
    logic range_sw_n;
    logic range_q;

    ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .range_in(range_in),
        .range_sw(range_sw),
        .range_sw_n(range_sw_n),
        .range_q(range_q)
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
            samples += 3;
            unknown_outputs += unknown(range_sw) + unknown(range_sw_n) + unknown(range_q);
        end

    // rst_n and RANGE unknown at power-up, CLK already running
    initial begin
        #130 rst_n = 1'b0;
        #300 range_in = 1'b0;
        #100 rst_n = 1'b1;

        #430 range_in = 1'b1;
        #500 range_in = 1'b0;

        // reset again in p2, released in p1
        #315 rst_n = 1'b0;
        #235 range_in = 1'b1;
        #210 rst_n = 1'b1;
        #780;

        if (samples == 0) $fatal(1, "ctrl_reset_tb: no output was sampled");
        $display("ctrl_reset_tb: %0d output samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
