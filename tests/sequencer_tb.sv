`timescale 1ns / 1ps

// Self-checking testbench of lna_sequencer
module sequencer_tb;

    localparam real PERIOD = 31.25;
    localparam int HOLD_CYCLES = 16;

    // Edge n after enable rises (n = 1 is the first) on which pd falls
    localparam int RELEASE_EDGE = 3;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n = 1'b1;
    logic       enable = 1'b1;
    logic [4:0] code_req = 5'd31;
    logic       pd;
    logic [4:0] code;

    int passed = 0;
    int failed = 0;

    lna_sequencer dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .code_req(code_req),
        .pd      (pd),
        .code    (code)
    );

    // stoppable clock
    initial forever begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // gated clock edges
    int gated_edges = 0;
    int gated_rises_in_pd = 0;

    always @(dut.gated_clk)
        gated_edges++;

    always @(posedge dut.gated_clk)
        if (pd !== 1'b0)
            gated_rises_in_pd++;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s (pd=%b code=%0d)", $time, what, pd, code);
        end
    endtask

    // Output bits that are X or Z, tested bit by bit with a reduction XOR
    int unknown_outputs = 0;

    function automatic bit outputs_known();
        int unknown;
        logic [5:0] outputs;
        unknown = 0;
        outputs = {pd, code};
        for (int i = 0; i < 6; i++)
            if ((^outputs[i]) === 1'bx)
                unknown++;
        if (unknown > unknown_outputs)
            unknown_outputs = unknown;
        return unknown == 0;
    endfunction

    // Sample just after an edge, once the registers have settled
    task automatic next_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic cycles(input int count);
        repeat (count) next_edge();
    endtask

    function automatic int expected_code(input int edge_index, input int target);
        int steps;
        steps = edge_index - RELEASE_EDGE - HOLD_CYCLES + 1;
        if (steps < 0)
            steps = 0;
        return (steps < target) ? steps : target;
    endfunction

    // Raise enable (or release rst_n) between edges and check every edge of
    // the wake-up exactly
    task automatic wake(input int target, input string name, input bit by_reset = 1'b0);
        int mismatches;
        int last_edge;
        mismatches = 0;
        code_req = 5'(target);
        @(negedge clk);
        #3;
        if (by_reset)
            rst_n = 1'b1;
        else
            enable = 1'b1;
        #1;
        check(pd === 1'b1 && code === 5'd0, {name, ": still off right after the edge"});

        last_edge = RELEASE_EDGE + HOLD_CYCLES - 1 + target + 3;
        for (int n = 1; n <= last_edge; n++) begin
            next_edge();
            if (pd !== (n < RELEASE_EDGE)) begin
                mismatches++;
                $display("FAIL %s: edge %0d pd=%b", name, n, pd);
            end
            if (code !== 5'(expected_code(n, target))) begin
                mismatches++;
                $display("FAIL %s: edge %0d code=%0d, expected %0d",
                         name, n, code, expected_code(n, target));
            end
        end
        check(mismatches == 0, {name, ": pd release, hold and ramp on the expected edges"});
    endtask

    task automatic expect_off(input string name);
        check(pd === 1'b1, {name, ": pd high"});
        check(code === 5'd0, {name, ": code 0"});
        check(dut.enable_sync === 2'b00, {name, ": synchroniser cleared"});
    endtask

    // Move code_req and check one step per edge until code arrives
    task automatic track(input int target, input string name);
        int start;
        int mismatches;
        int expected;
        mismatches = 0;
        start = code;
        @(negedge clk);
        code_req = 5'(target);
        for (int n = 1; n <= ((start > target) ? start - target : target - start) + 3; n++) begin
            next_edge();
            if (target > start)
                expected = (start + n < target) ? start + n : target;
            else
                expected = (start - n > target) ? start - n : target;
            if (code !== 5'(expected) || pd !== 1'b0) begin
                mismatches++;
                $display("FAIL %s: edge %0d code=%0d, expected %0d", name, n, code, expected);
            end
        end
        check(mismatches == 0, {name, ": one step a cycle toward code_req"});
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // reset from an unknown state, enable high
        #5;
        rst_n = 1'b0;
        #1;
        check(outputs_known(), "reset: outputs known without a clock");
        expect_off("reset without a clock");
        cycles(5);
        check(outputs_known(), "reset with enable high: outputs known");
        expect_off("reset with enable high");
        @(negedge clk);
        enable = 1'b0;
        cycles(2);
        check(outputs_known(), "reset with enable low: outputs known");
        expect_off("reset with enable low");
        #3;
        rst_n = 1'b1;
        cycles(3);
        check(outputs_known(), "after reset release: outputs known");
        expect_off("after reset release");

        // clock gated while powered down
        gated_edges = 0;
        cycles(40);
        check(gated_edges == 0, "gated clock still for 40 cycles of power-down");

        // normal wake to code 31
        gated_rises_in_pd = 0;
        wake(31, "wake to 31");
        check(gated_rises_in_pd == 1, "wake: only the release edge clocks the gated logic while pd is high");
        cycles(10);
        check(pd === 1'b0 && code === 5'd31, "code stays at 31");

        // code_req changes after the ramp
        track(5, "down to 5");
        track(20, "up to 20");
        track(19, "down by one");
        track(31, "up to 31");
        @(negedge clk);
        code_req = 5'd0;
        cycles(4);
        check(code === 5'd27, "reversal: four steps down");
        track(31, "reversal back up to 31");

        // enable falls with the clock stopped low
        @(negedge clk);
        #5;
        clock_running = 1'b0;
        #200;
        gated_edges = 0;
        enable = 1'b0;
        #1;
        expect_off("clock stopped low");
        #200;
        check(gated_edges == 0, "clock stopped low: gated clock still");
        clock_running = 1'b1;
        cycles(5);
        expect_off("clock restarted low");

        // enable falls with the clock stopped high
        wake(31, "second wake");
        @(posedge clk);
        #5;
        clock_running = 1'b0;
        #200;
        gated_edges = 0;
        enable = 1'b0;
        #1;
        expect_off("clock stopped high");
        #200;
        check(gated_edges == 0, "clock stopped high: gated clock still");
        clock_running = 1'b1;
        cycles(1);
        gated_edges = 0;
        cycles(20);
        check(gated_edges == 0, "clock restarted high: gated clock still");
        expect_off("clock restarted high");

        // enable falls during the hold
        enable = 1'b1;
        cycles(RELEASE_EDGE + 5);
        check(pd === 1'b0 && code === 5'd0, "in the hold");
        #7;
        enable = 1'b0;
        #1;
        expect_off("enable falls in the hold");
        gated_edges = 0;
        cycles(10);
        // enable fell in the high phase, so the gated clock still falls once
        check(gated_edges == 1, "enable falls in the hold: gated clock stops");
        wake(31, "wake after a hold abort");

        // enable falls during the ramp
        @(negedge clk);
        enable = 1'b0;
        #1;
        expect_off("powered down at 31");
        cycles(3);
        enable = 1'b1;
        cycles(RELEASE_EDGE + HOLD_CYCLES - 1 + 10);
        check(pd === 1'b0 && code === 5'd10, "ramp at code 10");
        #11;
        enable = 1'b0;
        #1;
        expect_off("enable falls in the ramp");
        cycles(4);
        expect_off("enable held low after the ramp abort");

        // short enable glitch during the ramp
        wake(31, "wake before a glitch");
        @(negedge clk);
        code_req = 5'd12;
        cycles(25);
        enable = 1'b0;
        #2;
        expect_off("enable glitch");
        enable = 1'b1;
        cycles(1);
        check(pd === 1'b1 && code === 5'd0, "enable glitch: restart goes through the synchroniser");
        enable = 1'b0;
        #1;
        wake(12, "wake after a glitch");

        // rst_n during the ramp
        @(negedge clk);
        enable = 1'b0;
        cycles(2);
        code_req = 5'd31;
        enable = 1'b1;
        cycles(RELEASE_EDGE + HOLD_CYCLES + 5);
        check(pd === 1'b0 && code === 5'd6, "ramp at code 6 before reset");
        #9;
        rst_n = 1'b0;
        #1;
        expect_off("rst_n low in the ramp");
        cycles(3);
        expect_off("rst_n held low");
        check(outputs_known(), "rst_n held low: outputs known");
        @(negedge clk);
        enable = 1'b0;
        #3;
        rst_n = 1'b1;
        wake(31, "wake after reset");

        // rst_n released with enable already high
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_off("rst_n low at 31");
        cycles(4);
        wake(31, "wake by rst_n release", 1'b1);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer testbench failed");
        $finish(0);
    end

    // watchdog
    initial begin
        #200000;
        $display("FAIL: watchdog");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "sequencer testbench timed out");
    end

endmodule
