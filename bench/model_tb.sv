`timescale 1ns / 1ps

// Model bench: the settled model at every code and frequency, then one wake to code 31 with the
// sequencer. Lines starting with "model" are read by tools/model_bench.py.
module model_tb;

    localparam real CLOCK_PERIOD_NS = 31.25;
    localparam real T_ENABLE_NS = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic [4:0] code_req = 5'd31;
    logic       pd;
    logic [4:0] code;
    real        vctrl_v, bias_fraction, gain_db, gain_code0_db, idd_ma;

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

    always #(CLOCK_PERIOD_NS / 2) clk = ~clk;

    real s21, s11, nf, lsb, t_enable, t_settled, idd_settled;
    int  k, f;

    initial begin
        #1;
        for (k = 0; k < 32; k++)
            for (f = 0; f < model.FREQS; f++) begin
                model.response(f, model.vctrl_code[k], s21, s11, nf);
                $display("model code %0d freq_hz %g vctrl %.6f s21_db %.4f s11_db %.4f nf_db %.4f",
                         k, model.freq_hz[f], model.vctrl_code[k], s21, s11, nf);
            end

        // wake to code 31: settled once vctrl stays within one LSB of its code-31 level
        lsb = (model.vctrl_code[0] - model.vctrl_code[31]) / 31.0;
        #(40.0);
        rst_n = 1'b1;
        #(T_ENABLE_NS - $realtime);
        enable = 1'b1;
        t_enable = $realtime;
        t_settled = -1.0;
        repeat (4000) begin
            #1;
            if ($abs(vctrl_v - model.vctrl_code[31]) > lsb)
                t_settled = -1.0;
            else if (t_settled < 0.0)
                t_settled = $realtime;
        end
        if (t_settled < 0.0)
            $fatal(1, "model: vctrl did not settle within one LSB of code 31 in 4 us");
        if (code !== 5'd31)
            $fatal(1, "model: the sequencer did not reach code 31");
        idd_settled = idd_ma;
        $display("model wake_delay_ns %.3f idd_ma %.5f gain_db %.4f", t_settled - t_enable,
                 idd_settled, gain_db);
        $finish;
    end

endmodule
