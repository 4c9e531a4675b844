// Stage model behind ctrl, on a step list read from a file
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 100.0;
    localparam real GUARD = 0.2;

    logic clk = 1'b1;
    logic rst_n;
    logic range_in = 1'b1;
    logic range_sw;
    logic range_sw_n;
    logic range_q;
    real  inp = 0.0;
    real  inn = 0.0;
    real  outp;
    real  outn;

    ctrl control (
        .clk(clk), .rst_n(rst_n), .range_in(range_in),
        .range_sw(range_sw), .range_sw_n(range_sw_n), .range_q(range_q)
    );

    pgsh_model stage (
        .clk(clk), .range_sw(range_sw), .inp(inp), .inn(inn), .outp(outp), .outn(outn)
    );

`include "model_params.svh"

    always #(PERIOD / 2) clk = ~clk;

    // RST_N is low from the start, as in the stage decks. It is driven a
    // moment after time zero, so the flops see the falling edge.
    initial begin
        #0.1 rst_n = 1'b0;
        #2.9 rst_n = 1'b1;
    end

    // steps: time (ns), differential input (V), RANGE
    string  stimulus;
    real    stop_ns;
    integer file;
    integer count;
    real    at;
    real    level;
    integer range_level;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("stop=%f", stop_ns))
            $fatal(1, "model_tb needs +stimulus=FILE and +stop=NS");
        file = $fopen(stimulus, "r");
        if (file == 0)
            $fatal(1, "model_tb cannot open %s", stimulus);
        while (1) begin
            count = $fscanf(file, "%f %f %d\n", at, level, range_level);
            if (count != 3)
                break;
            if (at > $realtime)
                #(at - $realtime);
            inp = level / 2;
            inn = -level / 2;
            range_in = range_level[0];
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
        $display("held %0d %.9f %0d", held, outp - outn, range_q);
    end

endmodule
