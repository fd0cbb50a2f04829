`timescale 1ns / 1ps

// Reset test: with rst_n low and enable and code_req unknown, every output of
// the sequencer and the model must be known
module logic_reset_tb;

    localparam real PERIOD = 31.25;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n = 1'bx;
    logic       enable = 1'bx;
    logic [4:0] code_req = 5'bx;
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

    initial forever begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // An output counts once, however many checks see it unknown. A real output
    // is unknown when it is NaN or infinite (x - x is then NaN).
    localparam int OUTPUTS = 11;

    bit [OUTPUTS-1:0] unknown = '0;

    function automatic bit real_unknown(input real value);
        return !((value - value) == 0.0);
    endfunction

    task automatic check_outputs(input string when);
        bit [OUTPUTS-1:0] now;
        for (int i = 0; i < 5; i++)
            now[i] = ((^code[i]) === 1'bx);
        now[5] = ((^pd) === 1'bx);
        now[6] = real_unknown(vctrl_v);
        now[7] = real_unknown(bias_fraction);
        now[8] = real_unknown(gain_db);
        now[9] = real_unknown(gain_code0_db);
        now[10] = real_unknown(idd_ma);
        if (now != '0)
            $display("FAIL at %0t: %s: outputs unknown (pd %b code %b vctrl_v %f bias_fraction %f gain_db %f gain_code0_db %f idd_ma %f)",
                     $realtime, when, pd, code, vctrl_v, bias_fraction, gain_db, gain_code0_db, idd_ma);
        unknown |= now;
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // rst_n asserted with no clock
        #10;
        rst_n = 1'b0;
        #50;
        check_outputs("rst_n low, no clock");

        // clock running, enable and code_req still unknown
        clock_running = 1'b1;
        repeat (8) @(posedge clk);
        #1;
        check_outputs("rst_n low, 8 clock edges");

        // enable toggling between unknown and known levels
        @(negedge clk);
        enable = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        enable = 1'bx;
        code_req = 5'bz;
        repeat (4) @(posedge clk);
        #1;
        check_outputs("rst_n low, enable and code_req moved");

        // released with enable low, code_req still unknown
        @(negedge clk);
        enable = 1'b0;
        code_req = 5'bx;
        #3;
        rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #1;
        check_outputs("rst_n released, enable low");

        // the model's outputs a while into power-down
        #1000;
        check_outputs("1 us into power-down");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

    initial begin
        #10000;
        $fatal(1, "reset test watchdog at %0t", $realtime);
    end

endmodule
