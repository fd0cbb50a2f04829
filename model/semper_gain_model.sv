`timescale 1ns / 1ps

// Real-number model of SEMPER-GAIN. The RF core with its coils is one four-port taken with the
// gain-control transistor off (ports RFIN, RFOUT and the two ends of the GCT channel). The channel
// adds its own two-port at the present vctrl, and with both sources terminated in 50 ohm the
// network is solved for S21, S11 and the noise that the channel adds. vctrl follows the code
// through the DAC's settled levels and its time constant, and the stage currents follow pd.
module semper_gain_model (
    input  logic       pd,
    input  logic [4:0] code,
    output real        vctrl_v,
    output real        bias_fraction,
    output real        gain_db,
    output real        gain_code0_db,
    output real        idd_ma
);

    localparam int  FREQS = 9;
    localparam int  MAX_VC = 200;
    localparam real Z0 = 50.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;
    localparam real STEP_NS = 1.0;
    localparam real OFF_GAIN_DB = -100.0;

    // parameters from the block runs
    real vdd, temp_c, clock_period_ns;
    real freq_hz [0:FREQS-1];
    real core_re [0:FREQS-1][0:3][0:3];
    real core_im [0:FREQS-1][0:3][0:3];
    int  vc_points;
    real vc_grid [0:MAX_VC-1];
    real gct_re [0:FREQS-1][0:MAX_VC-1][0:1][0:1];
    real gct_im [0:FREQS-1][0:MAX_VC-1][0:1][0:1];
    real vctrl_code [0:31];
    real core_noise_factor [0:FREQS-1];
    real idd_on_ma, idd_off_ma, tau_dac_ns, tau_bias_ns;
    int  mid;

    // parameter file, with the number of lines each key must have
    typedef enum int {
        VDD, TEMP_C, CLOCK_PERIOD_NS, IDD_ON_MA, IDD_OFF_MA, TAU_DAC_NS, TAU_BIAS_NS,
        FREQ_HZ, CORE_NOISE_FACTOR, CORE_Y, VC, GCT_Y, VCTRL_CODE, KEYS
    } key_t;
    int key_count [0:KEYS-1];

    task expect_count(input key_t key, input int expected);
        if (key_count[key] != expected)
            $fatal(1, "model: parameter %0s read %0d times, expected %0d", key.name(), key_count[key],
                   expected);
    endtask

    // Icarus reads %s into a vector, not a string, so keys stay vectors.
    task load_parameters;
        string path;
        reg [8*32-1:0] word;
        reg [8*512-1:0] rest;
        int file, n, f, k, r, c, index;
        real re, im, value;

        for (int i = 0; i < KEYS; i++) key_count[i] = 0;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "model: no +model_params=PATH given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open %0s", path);

        while (!$feof(file)) begin
            n = $fscanf(file, "%s", word);
            if (n != 1) break;
            if (word[8*32-1 -: 8] == "#" || word == "#") begin
                n = $fgets(rest, file);
                continue;
            end
            case (word)
                "vdd":               begin index = VDD;             n = $fscanf(file, "%f", vdd); end
                "temp_c":            begin index = TEMP_C;          n = $fscanf(file, "%f", temp_c); end
                "clock_period_ns":   begin index = CLOCK_PERIOD_NS; n = $fscanf(file, "%f", clock_period_ns); end
                "idd_on_ma":         begin index = IDD_ON_MA;       n = $fscanf(file, "%f", idd_on_ma); end
                "idd_off_ma":        begin index = IDD_OFF_MA;      n = $fscanf(file, "%f", idd_off_ma); end
                "tau_dac_ns":        begin index = TAU_DAC_NS;      n = $fscanf(file, "%f", tau_dac_ns); end
                "tau_bias_ns":       begin index = TAU_BIAS_NS;     n = $fscanf(file, "%f", tau_bias_ns); end
                "freq_hz": begin
                    index = FREQ_HZ;
                    n = $fscanf(file, "%d %f", f, value) - 1;
                    freq_hz[f] = value;
                end
                "core_noise_factor": begin
                    index = CORE_NOISE_FACTOR;
                    n = $fscanf(file, "%d %f", f, value) - 1;
                    core_noise_factor[f] = value;
                end
                "core_y": begin
                    index = CORE_Y;
                    n = $fscanf(file, "%d %d %d %f %f", f, r, c, re, im) - 4;
                    core_re[f][r][c] = re;
                    core_im[f][r][c] = im;
                end
                "vc": begin
                    index = VC;
                    n = $fscanf(file, "%d %f", k, value) - 1;
                    if (k >= MAX_VC) $fatal(1, "model: vc index %0d over %0d", k, MAX_VC);
                    vc_grid[k] = value;
                end
                "gct_y": begin
                    index = GCT_Y;
                    n = $fscanf(file, "%d %d %d %d %f %f", f, k, r, c, re, im) - 5;
                    gct_re[f][k][r][c] = re;
                    gct_im[f][k][r][c] = im;
                end
                "vctrl_code": begin
                    index = VCTRL_CODE;
                    n = $fscanf(file, "%d %f", k, value) - 1;
                    vctrl_code[k] = value;
                end
                default: $fatal(1, "model: unknown parameter %0s in %0s", word, path);
            endcase
            if (n != 1)
                $fatal(1, "model: garbled value for %0s in %0s", word, path);
            key_count[index]++;
        end
        $fclose(file);

        expect_count(VDD, 1);
        expect_count(TEMP_C, 1);
        expect_count(CLOCK_PERIOD_NS, 1);
        expect_count(IDD_ON_MA, 1);
        expect_count(IDD_OFF_MA, 1);
        expect_count(TAU_DAC_NS, 1);
        expect_count(TAU_BIAS_NS, 1);
        expect_count(FREQ_HZ, FREQS);
        expect_count(CORE_NOISE_FACTOR, FREQS);
        expect_count(CORE_Y, FREQS * 16);
        expect_count(VCTRL_CODE, 32);
        vc_points = key_count[VC];
        if (vc_points < 2)
            $fatal(1, "model: the GCT sweep needs two vc points or more");
        expect_count(GCT_Y, FREQS * vc_points * 4);

        mid = 0;
        for (f = 1; f < FREQS; f++)
            if ($abs(freq_hz[f] - 2.3e9) < $abs(freq_hz[mid] - 2.3e9)) mid = f;
    endtask

    // network at one frequency and one vctrl, terminated in Z0 at RFIN and RFOUT
    real y_re [0:3][0:3], y_im [0:3][0:3];
    real delta_re [0:1][0:1], delta_im [0:1][0:1];

    task build_network(input int f, input real vc);
        int k, r, c;
        real w, gct_r, gct_i;

        k = 0;
        while (k < vc_points - 2 && vc > vc_grid[k + 1]) k++;
        w = (vc - vc_grid[k]) / (vc_grid[k + 1] - vc_grid[k]);
        if (w < 0.0) w = 0.0;
        if (w > 1.0) w = 1.0;

        for (r = 0; r < 4; r++)
            for (c = 0; c < 4; c++) begin
                y_re[r][c] = core_re[f][r][c];
                y_im[r][c] = core_im[f][r][c];
            end
        y_re[0][0] += 1.0 / Z0;
        y_re[1][1] += 1.0 / Z0;

        // The core was taken with the channel at vc_grid[0], so only the change is added.
        for (r = 0; r < 2; r++)
            for (c = 0; c < 2; c++) begin
                gct_r = (1.0 - w) * gct_re[f][k][r][c] + w * gct_re[f][k + 1][r][c];
                gct_i = (1.0 - w) * gct_im[f][k][r][c] + w * gct_im[f][k + 1][r][c];
                delta_re[r][c] = gct_r - gct_re[f][0][r][c];
                delta_im[r][c] = gct_i - gct_im[f][0][r][c];
                y_re[r + 2][c + 2] += delta_re[r][c];
                y_im[r + 2][c + 2] += delta_im[r][c];
            end
    endtask

    // Solves Y x = e(column) or, transposed, Y^T x = e(column), by Gaussian elimination with pivoting.
    real x_re [0:3], x_im [0:3];
    real a_re [0:3][0:4], a_im [0:3][0:4];

    task eliminate(input int column, input bit transposed);
        real p_re, p_im, d, m_re, m_im, t;
        int r, c, k, pivot;

        for (r = 0; r < 4; r++) begin
            for (c = 0; c < 4; c++) begin
                a_re[r][c] = transposed ? y_re[c][r] : y_re[r][c];
                a_im[r][c] = transposed ? y_im[c][r] : y_im[r][c];
            end
            a_re[r][4] = (r == column) ? 1.0 : 0.0;
            a_im[r][4] = 0.0;
        end

        for (k = 0; k < 4; k++) begin
            pivot = k;
            for (r = k + 1; r < 4; r++)
                if (a_re[r][k] ** 2 + a_im[r][k] ** 2 > a_re[pivot][k] ** 2 + a_im[pivot][k] ** 2)
                    pivot = r;
            for (c = 0; c < 5; c++) begin
                t = a_re[k][c]; a_re[k][c] = a_re[pivot][c]; a_re[pivot][c] = t;
                t = a_im[k][c]; a_im[k][c] = a_im[pivot][c]; a_im[pivot][c] = t;
            end
            d = a_re[k][k] ** 2 + a_im[k][k] ** 2;
            if (d == 0.0) $fatal(1, "model: singular network");
            for (r = 0; r < 4; r++) begin
                if (r == k) continue;
                // m = a[r][k] / a[k][k]
                m_re = (a_re[r][k] * a_re[k][k] + a_im[r][k] * a_im[k][k]) / d;
                m_im = (a_im[r][k] * a_re[k][k] - a_re[r][k] * a_im[k][k]) / d;
                for (c = k; c < 5; c++) begin
                    p_re = m_re * a_re[k][c] - m_im * a_im[k][c];
                    p_im = m_re * a_im[k][c] + m_im * a_re[k][c];
                    a_re[r][c] -= p_re;
                    a_im[r][c] -= p_im;
                end
            end
        end

        for (r = 0; r < 4; r++) begin
            d = a_re[r][r] ** 2 + a_im[r][r] ** 2;
            x_re[r] = (a_re[r][4] * a_re[r][r] + a_im[r][4] * a_im[r][r]) / d;
            x_im[r] = (a_im[r][4] * a_re[r][r] - a_re[r][4] * a_im[r][r]) / d;
        end
    endtask

    function automatic real db20(input real re, input real im);
        return 10.0 * $log10(re * re + im * im);
    endfunction

    // S21, S11 and the noise figure at frequency point f and control voltage vc
    real z_out_re [0:3], z_out_im [0:3];

    task response(input int f, input real vc, output real s21_db, output real s11_db,
                  output real nf_db);
        real source_noise, channel_noise, kt;
        int r, c;

        build_network(f, vc);

        // Row 1 of Z (the RFOUT voltage for a unit current into each port) from Y^T.
        eliminate(1, 1'b1);
        for (r = 0; r < 4; r++) begin
            z_out_re[r] = x_re[r];
            z_out_im[r] = x_im[r];
        end
        s21_db = db20(2.0 * z_out_re[0] / Z0, 2.0 * z_out_im[0] / Z0);

        eliminate(0, 1'b0);
        s11_db = db20(2.0 * x_re[0] / Z0 - 1.0, 2.0 * x_im[0] / Z0);

        // The channel has no DC current, so its noise is thermal: a current density of
        // 2kT(dY + dY^H) across its ends, seen at RFOUT through row 1 of Z.
        kt = BOLTZMANN * (temp_c + 273.15);
        channel_noise = 0.0;
        for (r = 0; r < 2; r++)
            for (c = 0; c < 2; c++) begin
                // conj(z_r) * herm(dY)_rc * z_c, real part
                channel_noise += 2.0 * kt * (
                    ((delta_re[r][c] + delta_re[c][r]) *
                     (z_out_re[r + 2] * z_out_re[c + 2] + z_out_im[r + 2] * z_out_im[c + 2])) +
                    ((delta_im[r][c] - delta_im[c][r]) *
                     (z_out_re[r + 2] * z_out_im[c + 2] - z_out_im[r + 2] * z_out_re[c + 2])));
            end
        source_noise = 4.0 * BOLTZMANN * T0 / Z0 * (z_out_re[0] ** 2 + z_out_im[0] ** 2);
        nf_db = 10.0 * $log10(core_noise_factor[f] + channel_noise / source_noise);
    endtask

    // settled S21 at 2.3 GHz at one code
    task settled_gain_db(input int k, output real s21_db);
        real s11, nf;
        response(mid, vctrl_code[k], s21_db, s11, nf);
    endtask

    // wake and code dynamics
    real s21_now, s11_now, nf_now;

    initial begin
        load_parameters();
        settled_gain_db(0, gain_code0_db);
        vctrl_v = vdd;
        bias_fraction = 0.0;
        gain_db = OFF_GAIN_DB;
        idd_ma = idd_off_ma;

        forever begin
            #(STEP_NS);
            if (pd !== 1'b0) begin
                // power-down pulls vctrl to VDD and cuts the bias
                vctrl_v = vdd;
                bias_fraction = 0.0;
            end else begin
                vctrl_v += (vctrl_code[code] - vctrl_v) * (1.0 - $exp(-STEP_NS / tau_dac_ns));
                bias_fraction += (1.0 - bias_fraction) * (1.0 - $exp(-STEP_NS / tau_bias_ns));
            end

            // gm of each stage follows the square root of its current, and two stages carry gain
            if (bias_fraction < 1e-5)
                gain_db = OFF_GAIN_DB;
            else begin
                response(mid, vctrl_v, s21_now, s11_now, nf_now);
                gain_db = s21_now + 20.0 * $log10(bias_fraction);
            end
            idd_ma = idd_off_ma + (idd_on_ma - idd_off_ma) * bias_fraction;
        end
    end

endmodule
