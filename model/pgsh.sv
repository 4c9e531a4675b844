// Real-number model of the sampling stage, driven by CLK and the two range
// switch nets. The input is taken when p1a falls. In p2 the output slews and then
// settles exponentially towards the static solution of the hold network,
// which carries the op-amp's finite gain and the virtual-ground capacitance.
// In p1 the output returns to its reset level.
`timescale 1ns / 1ps

module pgsh_model #(
    // clock delays from the CLK edges, ns
    parameter real SAMPLE_DELAY = 0.6,
    parameter real HOLD_DELAY = 1.0,
    parameter real RESET_DELAY = 0.5,

    // charge gain Cs/Cf and feedback factor of the hold network, by gain
    parameter real GAIN_G1 = 1.0,
    parameter real GAIN_G2 = 2.0,
    parameter real GAIN_G4 = 4.0,
    parameter real BETA_G1 = 0.48,
    parameter real BETA_G2 = 0.30,
    parameter real BETA_G4 = 0.18,

    // small-signal time constant, ns
    parameter real TAU_G1 = 1.5,
    parameter real TAU_G2 = 2.3,
    parameter real TAU_G4 = 3.5,

    // differential slew rate, V/ns
    parameter real SLEW = 0.5,

    // op-amp input against output, c0 + c1 v + c2 v^2 + c3 v^3 (V)
    parameter real ERROR_C0 = 0.0,
    parameter real ERROR_C1 = -2.0e-4,
    parameter real ERROR_C2 = 0.0,
    parameter real ERROR_C3 = 0.0,

    // p1 reset
    parameter real RESET_LEVEL = 0.0,
    parameter real TAU_RESET = 0.5,

    parameter real OUTPUT_CM = 0.6,
    parameter real STEP = 0.05
) (
    input  logic clk,
    input  logic sw2,
    input  logic sw34,
    input  real  inp,
    input  real  inn,
    output real  outp,
    output real  outn
);

    real    sample;
    real    target;
    real    start_level;
    realtime start_time;
    logic   holding;
    real    tau;
    real    out_diff;

    // static output of the hold network
    // The charge of the sample ends on Cf, less what the virtual ground keeps:
    // v = G s + f(v) / beta, with f(v) the op-amp input that output v needs.
    function automatic real settled(input real level, input real gain, input real beta);
        real v, input_error;
        v = gain * level;
        for (int i = 0; i < 20; i++) begin
            input_error = ERROR_C0 + ERROR_C1 * v + ERROR_C2 * v * v + ERROR_C3 * v * v * v;
            v = gain * level + input_error / beta;
        end
        return v;
    endfunction

    // slew first, then the small-signal exponential
    function automatic real hold_value(input real elapsed);
        real error, linear, slew_time;
        error = target - start_level;
        linear = SLEW * tau;
        if (error < 0) error = -error;
        if (error <= linear)
            return target - (target - start_level) * $exp(-elapsed / tau);
        slew_time = (error - linear) / SLEW;
        if (elapsed < slew_time)
            return start_level + (target > start_level ? 1.0 : -1.0) * SLEW * elapsed;
        return target - (target > start_level ? 1.0 : -1.0) * linear
                        * $exp(-(elapsed - slew_time) / tau);
    endfunction

    function automatic real reset_value(input real elapsed);
        return RESET_LEVEL + (start_level - RESET_LEVEL) * $exp(-elapsed / TAU_RESET);
    endfunction

    function automatic real level_now();
        if (holding) return hold_value($realtime - start_time);
        return reset_value($realtime - start_time);
    endfunction

    initial begin
        sample = 0.0;
        target = 0.0;
        start_level = RESET_LEVEL;
        start_time = 0;
        holding = 1'b0;
        tau = TAU_G1;
        out_diff = RESET_LEVEL;
    end

    // sampling instant
    always @(negedge clk) begin
        #(SAMPLE_DELAY);
        sample = inp - inn;
    end

    // p2: the gain is the one the range switches give when the charge moves.
    // Units switched in later carry the output voltage already, so they leave
    // the held value alone.
    always @(negedge clk) begin
        #(HOLD_DELAY);
        start_level = level_now();
        start_time = $realtime;
        case ({sw2, sw34})
            2'b11: begin
                target = settled(sample, GAIN_G1, BETA_G1);
                tau = TAU_G1;
            end
            2'b10: begin
                target = settled(sample, GAIN_G2, BETA_G2);
                tau = TAU_G2;
            end
            2'b00: begin
                target = settled(sample, GAIN_G4, BETA_G4);
                tau = TAU_G4;
            end
            default: $fatal(1, "pgsh_model: range switches %b%b at %0.1f ns select no gain",
                            sw2, sw34, $realtime);
        endcase
        holding = 1'b1;
    end

    // p1
    always @(posedge clk) begin
        #(RESET_DELAY);
        start_level = level_now();
        start_time = $realtime;
        holding = 1'b0;
    end

    always begin
        #(STEP);
        out_diff = level_now();
    end

    always @(posedge clk) out_diff = level_now();

    assign outp = OUTPUT_CM + out_diff / 2;
    assign outn = OUTPUT_CM - out_diff / 2;

endmodule
