`timescale 1ns / 1ps

// Self-checking bench of the sequencer driving the real-number model
module logic_tb;

    localparam real PERIOD = 31.25;
    localparam int HOLD_CYCLES = 16;

    // Rising edge after enable rises (the first is 1) on which pd falls: two
    // synchroniser edges, then the release
    localparam int RELEASE_EDGE = 3;

    // The model's gain may sit this far over its settled code-0 gain before the
    // ramp, to allow for rounding in its real arithmetic
    localparam real GAIN_TOLERANCE_DB = 0.01;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [4:0] code_req = 5'd0;
    logic       pd;
    logic [4:0] code;

    real vctrl_v;
    real bias_fraction;
    real gain_db;
    real gain_code0_db;
    real idd_ma;

    lna_sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .code_req(code_req),
        .pd      (pd),
        .code    (code)
    );

    semper_gain_model model (
        .pd           (pd),
        .code         (code),
        .vctrl_v      (vctrl_v),
        .bias_fraction(bias_fraction),
        .gain_db      (gain_db),
        .gain_code0_db(gain_code0_db),
        .idd_ma       (idd_ma)
    );

    // stoppable clock
    initial forever begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    int checks = 0;
    int failures = 0;

    task automatic check(input bit condition, input string expected);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: expected %s, got pd %b code %0d", $realtime, expected, pd, code);
        end
    endtask

    // edges since enable rose
    realtime last_rise = -1.0;
    int rises_since_enable = 0;

    always @(posedge clk) begin
        last_rise = $realtime;
        if (enable === 1'b1)
            rises_since_enable++;
    end

    always @(posedge enable)
        rises_since_enable = 0;

    // pd falls only on the release edge and rises only with enable or rst_n low
    always @(negedge pd)
        if ($realtime > 0.0)
            check(pd === 1'b0 && $realtime == last_rise && rises_since_enable == RELEASE_EDGE,
                  $sformatf("pd to fall on rising edge %0d after enable (now edge %0d)",
                            RELEASE_EDGE, rises_since_enable));

    always @(posedge pd)
        if ($realtime > 0.0)
            check(enable === 1'b0 || rst_n === 1'b0, "pd to rise only with enable or rst_n low");

    // Every change of code is one step on a rising edge, or a clear to 0 with
    // pd high. The check waits 1 ps so that pd, which may be updated in the
    // same time step, has settled.
    logic [4:0] code_before = 5'bx;

    always @(code) begin
        logic [4:0] previous;
        realtime changed;
        previous = code_before;
        code_before = code;
        changed = $realtime;
        #0.001;
        if (!$isunknown(previous))
            check((pd === 1'b1 && code === 5'd0)
                  || (pd === 1'b0 && changed == last_rise
                      && (code === previous + 5'd1 || code === previous - 5'd1)),
                  $sformatf("code %0d to step by one on a rising edge or clear with pd", previous));
    end

    // Gain window from enable to the first code step. The gain is sampled on
    // every change and every 0.25 ns, so a model that updates on its own time
    // grid is seen too. A NaN fails the comparison.
    bit      gain_window = 1'b0;
    bit      gain_watch = 1'b0;
    int      gain_samples;
    int      gain_over;
    realtime gain_first_over;
    real     gain_worst_excess_db;

    task automatic sample_gain();
        real excess;
        if (!gain_watch)
            return;
        if (code !== 5'd0) begin
            gain_watch = 1'b0;
            return;
        end
        gain_samples++;
        excess = gain_db - gain_code0_db;
        if (!(excess <= GAIN_TOLERANCE_DB)) begin
            if (gain_over == 0) begin
                gain_first_over = $realtime;
                gain_worst_excess_db = excess;
            end else if (excess > gain_worst_excess_db || excess != excess) begin
                gain_worst_excess_db = excess;
            end
            gain_over++;
        end
    endtask

    always @(gain_db or gain_code0_db)
        sample_gain();

    always #0.25 sample_gain();

    task automatic open_gain_window();
        gain_samples = 0;
        gain_over = 0;
        gain_worst_excess_db = 0.0;
        gain_window = 1'b1;
        gain_watch = 1'b1;
    endtask

    task automatic close_gain_window(input string name);
        gain_window = 1'b0;
        gain_watch = 1'b0;
        check(gain_samples > 0, {name, ": the gain sampled between enable and the ramp"});
        check(gain_over == 0,
              $sformatf("%s: gain_db at most %.2f dB over gain_code0_db until the ramp (%0d samples over, first at %0t, worst %.4f dB over)",
                        name, GAIN_TOLERANCE_DB, gain_over, gain_first_over, gain_worst_excess_db));
    endtask

    // Sample just after a rising edge, once the registers have settled
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic cycles(input int count);
        repeat (count) next_edge();
    endtask

    function automatic int ramp_code(input int edge_index, input int target);
        int steps;
        steps = edge_index - RELEASE_EDGE - HOLD_CYCLES + 1;
        if (steps < 0)
            steps = 0;
        return (steps < target) ? steps : target;
    endfunction

    // Raise enable between edges and check pd and code after every edge. With
    // stop_edge the wake is left running at that edge, else it runs until code
    // has stood at the target for three edges.
    task automatic wake(input int target, input string name, input int stop_edge = 0);
        int last_edge;
        int expected;
        @(negedge clk);
        code_req = 5'(target);
        #3;
        enable = 1'b1;
        open_gain_window();
        #1;
        check(pd === 1'b1 && code === 5'd0, {name, ": pd high and code 0 right after enable rises"});

        last_edge = (stop_edge > 0) ? stop_edge : RELEASE_EDGE + HOLD_CYCLES - 1 + target + 3;
        for (int n = 1; n <= last_edge; n++) begin
            next_edge();
            expected = ramp_code(n, target);
            check(pd === (n < RELEASE_EDGE) && code === 5'(expected),
                  $sformatf("%s, edge %0d after enable: pd %0b and code %0d", name, n, n < RELEASE_EDGE, expected));
            if (code !== 5'd0 && gain_window)
                close_gain_window(name);
        end
        if (gain_window)
            close_gain_window(name);
    endtask

    // Move code_req between edges and check one step a cycle toward it. With
    // edges the move is left running after that many edges.
    task automatic track(input int target, input string name, input int edges = 0);
        int start;
        int expected;
        int last_edge;
        @(negedge clk);
        start = code;
        code_req = 5'(target);
        last_edge = (edges > 0) ? edges : ((start > target) ? start - target : target - start) + 3;
        for (int n = 1; n <= last_edge; n++) begin
            next_edge();
            if (target > start)
                expected = (start + n < target) ? start + n : target;
            else
                expected = (start - n > target) ? start - n : target;
            check(pd === 1'b0 && code === 5'(expected),
                  $sformatf("%s, edge %0d after code_req moved to %0d: code %0d", name, n, target, expected));
        end
    endtask

    task automatic expect_off(input string name);
        check(pd === 1'b1 && code === 5'd0, {name, ": pd high and code 0"});
    endtask

    // Drop enable between edges and check power-down before any edge
    task automatic drop_enable(input string name);
        #7;
        enable = 1'b0;
        #0.1;
        expect_off({name, ", before the next clock edge"});
        cycles(4);
        expect_off({name, ", four edges later"});
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // reset
        #5;
        rst_n = 1'b0;
        #35;
        expect_off("rst_n low");
        @(negedge clk);
        rst_n = 1'b1;
        cycles(4);
        expect_off("rst_n released with enable low");

        // wake to the requested code, up and down
        wake(20, "wake to 20");
        check(vctrl_v == vctrl_v && idd_ma == idd_ma && bias_fraction == bias_fraction,
              "model outputs are numbers after the wake");
        track(5, "down to 5");
        track(31, "up to 31");
        track(30, "down by one");
        track(0, "down to 0");
        track(12, "up to 12");

        // enable dropped during the hold
        @(negedge clk);
        enable = 1'b0;
        cycles(3);
        wake(25, "wake aborted in the hold", RELEASE_EDGE + 6);
        drop_enable("enable dropped in the hold");
        wake(25, "wake after the hold abort");

        // enable dropped during the ramp
        @(negedge clk);
        enable = 1'b0;
        cycles(3);
        wake(31, "wake aborted in the ramp", RELEASE_EDGE + HOLD_CYCLES - 1 + 9);
        check(code === 5'd9, "ramp at code 9 before the abort");
        drop_enable("enable dropped in the ramp");
        wake(31, "wake after the ramp abort");

        // code_req moved while the ramp runs
        @(negedge clk);
        enable = 1'b0;
        cycles(3);
        wake(31, "wake toward 31", RELEASE_EDGE + HOLD_CYCLES - 1 + 10);
        track(4, "ramp turned down to 4 at code 10");
        track(25, "ramp turned up to 25 on the way down", 2);
        track(20, "ramp turned down to 20 on the way up", 12);
        track(20, "ramp settled at 20");

        // enable falls with the clock stopped low
        @(negedge clk);
        #5;
        clock_running = 1'b0;
        #200;
        enable = 1'b0;
        #1;
        expect_off("enable fell with the clock stopped low");
        #500;
        expect_off("clock stopped low, 500 ns later");
        clock_running = 1'b1;
        cycles(5);
        expect_off("clock restarted after stopping low");

        // enable falls with the clock stopped high
        wake(15, "wake before stopping the clock high");
        @(posedge clk);
        #5;
        clock_running = 1'b0;
        #200;
        enable = 1'b0;
        #1;
        expect_off("enable fell with the clock stopped high");
        #500;
        expect_off("clock stopped high, 500 ns later");
        clock_running = 1'b1;
        cycles(5);
        expect_off("clock restarted after stopping high");

        // rst_n during the ramp
        wake(31, "wake aborted by rst_n", RELEASE_EDGE + HOLD_CYCLES - 1 + 6);
        #9;
        rst_n = 1'b0;
        #0.1;
        expect_off("rst_n low in the ramp");
        @(negedge clk);
        enable = 1'b0;
        rst_n = 1'b1;
        cycles(3);
        wake(31, "wake after rst_n");

        // wake with code_req at 0
        @(negedge clk);
        enable = 1'b0;
        cycles(3);
        wake(0, "wake to 0");
        cycles(20);
        check(pd === 1'b0 && code === 5'd0, "code stays at 0 with code_req at 0");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // watchdog
    initial begin
        #100000;
        $fatal(1, "logic bench watchdog at %0t", $realtime);
    end

endmodule
