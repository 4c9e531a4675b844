// Stage model behind ctrl, on a step list read from a file
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 100.0;
    localparam real GUARD = 0.2;

    logic       clk = 1'b1;
    logic       rst_n;
    logic [1:0] gain = 2'b00;
    logic       sw2;
    logic       sw2_n;
    logic       sw34;
    logic       sw34_n;
    logic       gain_q1;
    logic       gain_q0;
    real  inp = 0.0;
    real  inn = 0.0;
    real  outp;
    real  outn;

    ctrl control (
        .clk(clk), .rst_n(rst_n), .gain1(gain[1]), .gain0(gain[0]),
        .sw2(sw2), .sw2_n(sw2_n), .sw34(sw34), .sw34_n(sw34_n), .gain_q1(gain_q1), .gain_q0(gain_q0)
    );

    pgsh_model stage (
        .clk(clk), .sw2(sw2), .sw34(sw34), .inp(inp), .inn(inn), .outp(outp), .outn(outn)
    );

`include "model_params.svh"

    always #(PERIOD / 2) clk = ~clk;

    // RST_N is low from the start, as in the stage decks. It is driven a
    // moment after time zero, so the flops see the falling edge.
    initial begin
        #0.1 rst_n = 1'b0;
        #2.9 rst_n = 1'b1;
    end

    // steps: time (ns), differential input (V), GAIN
    string  stimulus;
    real    stop_ns;
    integer file;
    integer count;
    real    at;
    real    level;
    integer code;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("stop=%f", stop_ns))
            $fatal(1, "model_tb needs +stimulus=FILE and +stop=NS");
        file = $fopen(stimulus, "r");
        if (file == 0)
            $fatal(1, "model_tb cannot open %s", stimulus);
        while (1) begin
            count = $fscanf(file, "%f %f %d\n", at, level, code);
            if (count != 3)
                break;
            if (at > $realtime)
                #(at - $realtime);
            inp = level / 2;
            inn = -level / 2;
            gain = code[1:0];
        end
        $fclose(file);
        if (stop_ns > $realtime)
            #(stop_ns - $realtime);
        $finish;
    end

    // held sample, just before the rising edge
    integer held = 0;
    always @(negedge clk) begin
        #(PERIOD / 2 - GUARD);
        held = held + 1;
        $display("held %0d %.9f %0d", held, outp - outn, {gain_q1, gain_q0});
    end

endmodule
