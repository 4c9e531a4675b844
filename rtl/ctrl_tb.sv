// Self-checking bench of ctrl driving the stage model
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam real SAMPLE_DELAY = 0.6;
    localparam real HOLD_DELAY = 1.0;

    // switches may move this long after a rising edge, ns
    localparam real SWITCH_WINDOW = 3.0;
    localparam real EDGE_CHECK_DELAY = 5.0;

    // A settled GAIN reaches the switches at the fourth rising edge after it
    // changes. The release of RST_N counts as a change.
    localparam int LATENCY_EDGES = 4;

    localparam real GAIN_ERROR = 0.005;
    localparam real OFFSET = 0.002;
    localparam real INPUT_CM = 0.6;
    localparam real INPUT_DELAY = 25.0;

    // gain index: 0, 1 and 2 for gains 1, 2 and 4
    real gains[3] = '{1.0, 2.0, 4.0};
    real full_scales[3] = '{0.6, 0.3, 0.15};

    logic       clk = 1'b1;
    logic       rst_n;
    logic [1:0] gain;
    logic       sw2;
    logic       sw2_n;
    logic       sw34;
    logic       sw34_n;
    logic       gain_q1;
    logic       gain_q0;
    real        inp = INPUT_CM;
    real        inn = INPUT_CM;
    real        outp;
    real        outn;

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

    pgsh_model #(
        .SAMPLE_DELAY(SAMPLE_DELAY),
        .HOLD_DELAY(HOLD_DELAY)
    ) stage (
        .clk(clk),
        .sw2(sw2),
        .sw34(sw34),
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int moves = 0;
    int edge_checks = 0;
    int held_checks[3] = '{0, 0, 0};
    int changes_checked = 0;
    bit change_reached = 1'b0;
    int reset_checks = 0;
    int level_checks = 0;

    function automatic void fail(input string check, input string message);
        failures++;
        $display("ctrl_tb: FAIL (%s) at %0.1f ns: %s", check, $realtime, message);
    endfunction

    function automatic bit known(input logic level);
        return level === 1'b0 || level === 1'b1;
    endfunction

    function automatic int code_index(input logic [1:0] code);
        return code == 2'b11 ? 2 : int'(code);
    endfunction

    // gain index of the switches, -1 for a pattern that selects no gain
    function automatic int switch_index();
        case ({sw2, sw34})
            2'b11:   return 0;
            2'b10:   return 1;
            2'b00:   return 2;
            default: return -1;
        endcase
    endfunction

    function automatic int gain_q_index();
        if (!known(gain_q1) || !known(gain_q0) || {gain_q1, gain_q0} == 2'b11) return -1;
        return code_index({gain_q1, gain_q0});
    endfunction

    // input, one level a period in the present gain
    real levels[8] = '{0.9, -0.6, 0.3, -0.95, 0.55, -0.2, 0.75, -0.45};
    int  level_index = 0;

    always @(posedge clk) begin
        real full_scale, level;
        int  index;
        #(INPUT_DELAY);
        index = switch_index();
        full_scale = full_scales[index < 0 ? 0 : index];
        level = levels[level_index % 8] * full_scale;
        level_index++;
        inp = INPUT_CM + level / 2;
        inn = INPUT_CM - level / 2;
    end

    // expected gain: the old one until the fourth rising edge after a change,
    // the new one from it on, gain 1 in reset
    int      old_index = 0;
    int      new_index = 0;
    int      edges_since_change = 0;
    int      expected_index = 0;
    realtime change_time = 0;
    logic    released = 1'b0;
    logic    sample_valid = 1'b0;

    task automatic settle_gain(input int index);
        old_index = (edges_since_change >= LATENCY_EDGES) ? new_index : old_index;
        new_index = index;
        change_time = $realtime;
        edges_since_change = 0;
        change_reached = 1'b0;
    endtask

    always @(rst_n)
        if (rst_n !== 1'b1) begin
            released = 1'b0;
            sample_valid = 1'b0;
        end else begin
            released = 1'b1;
            old_index = 0;
            new_index = code_index(gain);
            edges_since_change = 0;
            change_time = $realtime;
            change_reached = 1'b0;
        end

    always @(posedge clk) begin
        if (released && $realtime > change_time) edges_since_change++;

        if (!released) expected_index = 0;
        else expected_index = edges_since_change >= LATENCY_EDGES ? new_index : old_index;
    end

    // (a) switches move only just after a rising edge
    realtime last_rise = 0;

    always @(posedge clk) last_rise = $realtime;

    always @(sw2 or sw34)
        if (released) begin
            moves++;
            if (clk !== 1'b1 || $realtime - last_rise > SWITCH_WINDOW)
                fail("a", $sformatf("switches moved to sw2 %b sw34 %b %0.1f ns after the last rising edge, clk %b",
                                    sw2, sw34, $realtime - last_rise, clk));
        end

    // (b) switches after each rising edge at the expected gain
    always @(posedge clk) begin
        #(EDGE_CHECK_DELAY);
        if (rst_n === 1'b1) begin
            edge_checks++;
            if (switch_index() != expected_index)
                fail("b", $sformatf("sw2 %b sw34 %b, expected gain %0.0f (old %0.0f, new %0.0f, %0d edges after the change)",
                                    sw2, sw34, gains[expected_index], gains[old_index], gains[new_index],
                                    edges_since_change));
        end
    end

    // (c) every held sample at the old or the new gain, the new one from the
    // latency on, and GAIN_Q naming it
    real sampled_input;
    int  amplified_index;
    int  allowed_old;
    int  allowed_new;
    int  required_index;

    always @(negedge clk) begin
        sample_valid = rst_n === 1'b1;
        allowed_old = released ? old_index : 0;
        allowed_new = released ? new_index : 0;
        required_index = (!released || edges_since_change >= LATENCY_EDGES) ? allowed_new : allowed_old;
        #(SAMPLE_DELAY);
        sampled_input = inp - inn;
    end

    always @(negedge clk) begin
        #(HOLD_DELAY);
        amplified_index = switch_index();
    end

    always @(posedge clk)
        if (sample_valid) begin
            real held, ideal, error;
            int  named;
            named = gain_q_index();
            held = outp - outn;
            if (amplified_index != allowed_old && amplified_index != allowed_new)
                fail("c", $sformatf("sample amplified at gain index %0d, neither old (%0d) nor new (%0d)",
                                    amplified_index, allowed_old, allowed_new));
            else if (amplified_index != required_index)
                fail("c", $sformatf("sample amplified at gain index %0d, required %0d",
                                    amplified_index, required_index));
            if (allowed_old != allowed_new && amplified_index == allowed_new && !change_reached) begin
                change_reached = 1'b1;
                changes_checked++;
            end
            if (named < 0 || named != amplified_index)
                fail("c", $sformatf("gain_q %b%b for a sample amplified at gain index %0d",
                                    gain_q1, gain_q0, amplified_index));
            else begin
                held_checks[named]++;
                ideal = gains[named] * sampled_input;
                error = held - ideal;
                if (error < 0) error = -error;
                if (error > GAIN_ERROR * (ideal < 0 ? -ideal : ideal) + OFFSET)
                    fail("c", $sformatf("held %0.4f V for %0.4f V at gain %0.0f, ideal %0.4f V",
                                        held, sampled_input, gains[named], ideal));
            end
        end

    // (d) reset values and known outputs
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit
    // is known, so each output is tested on its own.
    function automatic void check_levels();
        if (rst_n === 1'b0) begin
            reset_checks++;
            if (sw2 !== 1'b1 || sw34 !== 1'b1 || sw2_n !== 1'b0 || sw34_n !== 1'b0
                    || gain_q1 !== 1'b0 || gain_q0 !== 1'b0)
                fail("d", $sformatf("in reset sw2 %b sw2_n %b sw34 %b sw34_n %b gain_q %b%b",
                                    sw2, sw2_n, sw34, sw34_n, gain_q1, gain_q0));
        end else if (rst_n === 1'b1) begin
            level_checks++;
            if (!known(sw2) || !known(sw34) || sw2_n !== ~sw2 || sw34_n !== ~sw34
                    || switch_index() < 0 || gain_q_index() < 0)
                fail("d", $sformatf("sw2 %b sw2_n %b sw34 %b sw34_n %b gain_q %b%b",
                                    sw2, sw2_n, sw34, sw34_n, gain_q1, gain_q0));
        end
    endfunction

    always @(clk) check_levels();

    always @(negedge rst_n) begin
        #0.5;
        check_levels();
    end

    // stimulus
    task automatic wait_until(input int period, input real offset);
        realtime target;
        target = period * PERIOD + offset;
        if (target < $realtime) $fatal(1, "ctrl_tb: stimulus out of order at %0.1f ns", target);
        #(target - $realtime);
    endtask

    task automatic set_gain(input int period, input real offset, input logic [1:0] code);
        wait_until(period, offset);
        gain = code;
        if (released) settle_gain(code_index(code));
    endtask

    // both bits change, one before the rising edge that starts the period and
    // one after it, so that edge samples the code between them
    task automatic set_gain_skewed(input int period, input logic [1:0] code, input bit low_first);
        int first;
        first = low_first ? 0 : 1;
        wait_until(period - 1, PERIOD - 2);
        gain[first] = code[first];
        wait_until(period, 3);
        gain[1 - first] = code[1 - first];
        if (released) settle_gain(code_index(code));
    endtask

    // GAIN away and back, so that the edges catch it once or not at all
    task automatic glitch(input int period, input real from, input real to, input logic [1:0] code);
        logic [1:0] settled;
        settled = gain;
        wait_until(period, from);
        gain = code;
        #(to - from);
        gain = settled;
    endtask

    initial begin
        gain = 2'b00;
        #1 rst_n = 1'b0;
        wait_until(3, 30);
        rst_n = 1'b1;

        // every gain from every other, at points across the period
        set_gain(10, 1, 2'b01);
        set_gain_skewed(18, 2'b10, 1'b1);
        set_gain(24, 49, 2'b00);
        set_gain(31, 51, 2'b10);
        set_gain_skewed(39, 2'b01, 1'b0);
        set_gain(45, 99, 2'b00);
        set_gain(52, 25, 2'b10);
        set_gain(59, 60, 2'b11);
        set_gain(66, 30, 2'b01);
        set_gain(73, 75, 2'b10);
        set_gain(80, 49, 2'b01);
        set_gain(87, 1, 2'b11);
        set_gain(94, 51, 2'b00);

        // glitches across one edge and between edges
        glitch(101, 90, 120, 2'b10);
        glitch(104, 60, 80, 2'b01);
        glitch(106, 95, 110, 2'b11);

        // reset in p2 at gain 4, GAIN moving while it is held
        set_gain(108, 1, 2'b10);
        wait_until(115, 70);
        rst_n = 1'b0;
        set_gain(116, 30, 2'b01);
        set_gain(117, 75, 2'b00);
        set_gain(118, 20, 2'b01);
        wait_until(118, 40);
        rst_n = 1'b1;

        // reset while a change is on its way, then in p1 released in p2
        set_gain(126, 1, 2'b10);
        wait_until(127, 80);
        rst_n = 1'b0;
        wait_until(129, 40);
        rst_n = 1'b1;
        wait_until(136, 20);
        rst_n = 1'b0;
        wait_until(138, 60);
        rst_n = 1'b1;
        set_gain(146, 25, 2'b01);
        wait_until(155, 0);

        // every kind of check must have run
        if (moves == 0) fail("a", "the switches never moved");
        if (edge_checks == 0) fail("b", "no edge check ran");
        if (held_checks[0] == 0 || held_checks[1] == 0 || held_checks[2] == 0)
            fail("c", $sformatf("held samples checked, %0d, %0d and %0d at gains 1, 2 and 4",
                                held_checks[0], held_checks[1], held_checks[2]));
        if (changes_checked < 12) fail("c", $sformatf("only %0d gain changes reached a held sample", changes_checked));
        if (reset_checks == 0 || level_checks == 0) fail("d", "no reset or level check ran");

        $display("ctrl_tb: %0d switch moves, %0d edge checks, %0d changes, %0d, %0d and %0d held samples at gains 1, 2 and 4",
                 moves, edge_checks, changes_checked, held_checks[0], held_checks[1], held_checks[2]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
