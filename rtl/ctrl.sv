// Range control of the sampling stage. RANGE is synchronised to CLK by two
// flops, and the second one drives the range switches, so they move only at a
// rising edge of CLK, the start of p1, while Cf is being reset. RANGE_Q copies
// the switches at the falling edge, the start of p2, so it names the range of
// the sample that the next stage takes at the following rising edge. RST_N
// clears at once and is released on a rising edge. In reset the stage runs at
// gain 1, the wider input range.
module ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic range_in,
    output logic range_sw,
    output logic range_sw_n,
    output logic range_q
);

    logic [1:0] release_sync;
    logic       reset_n;
    logic       range_meta;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // RANGE synchroniser
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            range_meta <= 1'b1;
            range_sw   <= 1'b1;
        end else begin
            range_meta <= range_in;
            range_sw   <= range_meta;
        end

    assign range_sw_n = ~range_sw;

    // range of the held sample
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) range_q <= 1'b1;
        else          range_q <= range_sw;

endmodule
