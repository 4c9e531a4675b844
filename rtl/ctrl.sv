// Gain control of the sampling stage. Each GAIN bit passes two flops, and a
// synchronised code is applied only when two successive samples of it agree,
// so the code between old and new that a two-bit change can show at one edge
// never reaches the range switches. The switches therefore move at the fourth
// rising edge after GAIN settles or RST_N is released (the fifth if either
// falls inside a setup window), always at the start of p1 while Cf is reset,
// and GAIN_Q copies them at the falling edge to name the gain of the held
// sample. In reset the stage runs at gain 1.
module ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic gain1,
    input  logic gain0,
    output logic sw2,
    output logic sw2_n,
    output logic sw34,
    output logic sw34_n,
    output logic gain_q1,
    output logic gain_q0
);

    // RST_N clears every flop at once and is released without a synchroniser:
    // at the first edge after the release every flop but gain_meta already sees
    // its reset state at D, so a release inside a recovery window changes
    // nothing, and gain_meta is a synchroniser stage anyway.
    logic [1:0] gain_meta;
    logic [1:0] gain_sync;
    logic [1:0] gain_last;

    // GAIN synchroniser and agreement
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gain_meta <= 2'b00;
            gain_sync <= 2'b00;
            gain_last <= 2'b00;
        end else begin
            gain_meta <= {gain1, gain0};
            gain_sync <= gain_meta;
            gain_last <= gain_sync;
        end

    // range switches: Cf2 at gains 1 and 2, Cf3 and Cf4 at gain 1
    // Code 3 is reserved and runs as gain 4.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sw2  <= 1'b1;
            sw34 <= 1'b1;
        end else if (gain_sync == gain_last) begin
            sw2  <= !gain_sync[1];
            sw34 <= gain_sync == 2'b00;
        end

    assign sw2_n  = !sw2;
    assign sw34_n = !sw34;

    // gain of the held sample
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            gain_q1 <= 1'b0;
            gain_q0 <= 1'b0;
        end else begin
            gain_q1 <= !sw2;
            gain_q0 <= sw2 && !sw34;
        end

endmodule
