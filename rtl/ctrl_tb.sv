// Self-checking bench of ctrl driving the stage model
`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam real SAMPLE_DELAY = 0.6;
    localparam real HOLD_DELAY = 1.0;

    // switches may move this long after a rising edge, ns
    localparam real SWITCH_WINDOW = 3.0;
    localparam real SYNC_CHECK_DELAY = 5.0;

    // The reset release passes two flops of its own, so the switches may
    // stay at gain 1 for up to three rising edges after rst_n rises.
    localparam int RELEASE_EDGES = 3;

    localparam real GAIN_ERROR = 0.005;
    localparam real OFFSET = 0.002;
    localparam real INPUT_CM = 0.6;
    localparam real INPUT_DELAY = 25.0;
    localparam real FULL_SCALE_G1 = 0.6;
    localparam real FULL_SCALE_G4 = 0.15;

    logic clk = 1'b1;
    logic rst_n;
    logic range_in;
    logic range_sw;
    logic range_sw_n;
    logic range_q;
    real  inp = INPUT_CM;
    real  inn = INPUT_CM;
    real  outp;
    real  outn;

    ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .range_in(range_in),
        .range_sw(range_sw),
        .range_sw_n(range_sw_n),
        .range_q(range_q)
    );

    pgsh_model #(
        .SAMPLE_DELAY(SAMPLE_DELAY),
        .HOLD_DELAY(HOLD_DELAY)
    ) stage (
        .clk(clk),
        .range_sw(range_sw),
        .inp(inp),
        .inn(inn),
        .outp(outp),
        .outn(outn)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int moves = 0;
    int sync_checks = 0;
    int held_checks[2] = '{0, 0};
    int reset_checks = 0;
    int level_checks = 0;

    function automatic void fail(input string check, input string message);
        failures++;
        $display("ctrl_tb: FAIL (%s) at %0.1f ns: %s", check, $realtime, message);
    endfunction

    function automatic bit known(input logic level);
        return level === 1'b0 || level === 1'b1;
    endfunction

    // input, one level a period in the present range
    real levels[8] = '{0.9, -0.6, 0.3, -0.95, 0.55, -0.2, 0.75, -0.45};
    int  level_index = 0;

    always @(posedge clk) begin
        real full_scale, level;
        #(INPUT_DELAY);
        full_scale = (range_sw === 1'b0) ? FULL_SCALE_G4 : FULL_SCALE_G1;
        level = levels[level_index % 8] * full_scale;
        level_index++;
        inp = INPUT_CM + level / 2;
        inn = INPUT_CM - level / 2;
    end

    // reset state
    logic    released = 1'b0;
    logic    sample_valid = 1'b0;
    int      edges_since_release = 0;
    realtime last_rise = 0;

    always @(posedge rst_n) released = 1'b1;
    always @(rst_n) if (rst_n !== 1'b1) sample_valid = 1'b0;

    // (a) switches move only just after a rising edge
    always @(posedge clk) last_rise = $realtime;

    always @(range_sw)
        if (released && rst_n === 1'b1) begin
            moves++;
            if (clk !== 1'b1 || $realtime - last_rise > SWITCH_WINDOW)
                fail("a", $sformatf("range_sw moved to %b %0.1f ns after the last rising edge, clk %b",
                                    range_sw, $realtime - last_rise, clk));
        end

    // (b) RANGE reaches the switches after two or three rising edges
    logic [2:0] history = 3'b111;

    always @(posedge clk) begin
        logic allowed_one, allowed_zero;
        history = {history[1:0], rst_n === 1'b1 ? range_in : 1'b1};
        if (rst_n !== 1'b1) edges_since_release = 0;
        else if (edges_since_release <= RELEASE_EDGES) edges_since_release++;

        #(SYNC_CHECK_DELAY);
        if (released && rst_n === 1'b1 && edges_since_release > 0) begin
            allowed_one = history[1] === 1'b1 || history[2] === 1'b1
                          || edges_since_release <= RELEASE_EDGES;
            allowed_zero = history[1] === 1'b0 || history[2] === 1'b0;
            sync_checks++;
            if (!(range_sw === 1'b1 && allowed_one) && !(range_sw === 1'b0 && allowed_zero))
                fail("b", $sformatf("range_sw %b after a rising edge, RANGE was %b and %b at the two edges before",
                                    range_sw, history[1], history[2]));
        end
    end

    // (c) held sample against range_q and the ideal gain
    real  sampled_input;
    logic amplified_range;

    always @(negedge clk) begin
        sample_valid = rst_n === 1'b1;
        #(SAMPLE_DELAY);
        sampled_input = inp - inn;
    end

    always @(negedge clk) begin
        #(HOLD_DELAY);
        amplified_range = range_sw;
    end

    always @(posedge clk)
        if (sample_valid) begin
            real held, ideal, error;
            held = outp - outn;
            ideal = (range_q === 1'b0 ? 4.0 : 1.0) * sampled_input;
            error = held - ideal;
            if (error < 0) error = -error;
            if (range_q !== amplified_range)
                fail("c", $sformatf("range_q %b but the sample was amplified with range_sw %b",
                                    range_q, amplified_range));
            if (!known(range_q))
                fail("c", $sformatf("range_q is %b", range_q));
            else begin
                held_checks[range_q]++;
                if (error > GAIN_ERROR * (ideal < 0 ? -ideal : ideal) + OFFSET)
                    fail("c", $sformatf("held %0.4f V for %0.4f V at range_q %b, ideal %0.4f V",
                                        held, sampled_input, range_q, ideal));
            end
        end

    // (d) reset values and known outputs
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit
    // is known, so each output is tested on its own.
    function automatic void check_levels();
        if (rst_n === 1'b0) begin
            reset_checks++;
            if (range_sw !== 1'b1 || range_sw_n !== 1'b0 || range_q !== 1'b1)
                fail("d", $sformatf("in reset range_sw %b, range_sw_n %b, range_q %b",
                                    range_sw, range_sw_n, range_q));
        end else if (released) begin
            level_checks++;
            if (!known(range_sw) || !known(range_sw_n) || !known(range_q) || range_sw_n !== ~range_sw)
                fail("d", $sformatf("range_sw %b, range_sw_n %b, range_q %b",
                                    range_sw, range_sw_n, range_q));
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

    initial begin
        range_in = 1'b1;
        #1 rst_n = 1'b0;
        wait_until(3, 30);
        rst_n = 1'b1;

        // one change at each point of the period
        wait_until(8, 1);
        range_in = 1'b0;
        wait_until(14, 25);
        range_in = 1'b1;
        wait_until(20, 49);
        range_in = 1'b0;
        wait_until(26, 51);
        range_in = 1'b1;
        wait_until(32, 75);
        range_in = 1'b0;
        wait_until(38, 99);
        range_in = 1'b1;

        // glitches between edges, in p2 and in p1
        wait_until(44, 60);
        range_in = 1'b0;
        wait_until(44, 80);
        range_in = 1'b1;
        wait_until(46, 10);
        range_in = 1'b0;
        wait_until(46, 40);
        range_in = 1'b1;

        // reset in p2 at gain 4, RANGE moving while it is held
        wait_until(48, 99);
        range_in = 1'b0;
        wait_until(54, 70);
        rst_n = 1'b0;
        wait_until(55, 30);
        range_in = 1'b1;
        wait_until(56, 75);
        range_in = 1'b0;
        wait_until(58, 40);
        rst_n = 1'b1;

        wait_until(66, 1);
        range_in = 1'b1;
        wait_until(72, 51);
        range_in = 1'b0;

        // reset in p1, released in p2
        wait_until(78, 20);
        rst_n = 1'b0;
        wait_until(80, 60);
        rst_n = 1'b1;
        wait_until(88, 25);
        range_in = 1'b1;
        wait_until(96, 0);

        // every kind of check must have run
        if (moves == 0) fail("a", "range_sw never moved");
        if (sync_checks == 0) fail("b", "no synchroniser check ran");
        if (held_checks[0] == 0 || held_checks[1] == 0)
            fail("c", $sformatf("held samples checked, %0d at gain 4 and %0d at gain 1",
                                held_checks[0], held_checks[1]));
        if (reset_checks == 0 || level_checks == 0) fail("d", "no reset or level check ran");

        $display("ctrl_tb: %0d switch moves, %0d synchroniser checks, %0d and %0d held samples at gain 4 and 1",
                 moves, sync_checks, held_checks[0], held_checks[1]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
