// =============================================================================
// divreso_model.sv  real-number model of the DIVRESO modulator
// =============================================================================
// Runs on Verilator 5 (--binary) and on Icarus Verilog 13 (-g2012). Icarus
// takes minutes for a record of 2^15 clocks, so it serves short runs only.

`timescale 1ns/1ps

module divreso_model;

    localparam real PI           = 3.14159265358979323846;
    localparam int  PARAMETERS   = 38;
    localparam int  AMP_POLES    = 4;
    localparam int  FIRST_AMP    = 5;
    localparam int  STATES       = FIRST_AMP + AMP_POLES;
    localparam int  MAX_LAGS     = 16;
    localparam int  MAX_STEPS    = 4096;

    // A record whose differential output leaves the supply range is overloaded,
    // because no op-amp output can follow it there.
    localparam real SWING_LIMIT_V = 1.8;

    // DAC tails are followed until they fall below this part of the pulse
    localparam real TAIL_LEVEL = 1e-12;

    // Modes of h*J below this size are integrated accurately by RK4, whatever
    // their sign, so only the faster ones are checked against its stability
    // region.
    localparam real SLOW_MODE = 0.5;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    string names [PARAMETERS] = '{
        "fs_hz", "band_hz",
        "r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm", "r5_ohm", "r6_ohm", "r7_ohm",
        "c1_f", "c2_f", "c3_f", "csum_f", "cx_f", "cy_f", "c4mid_f", "rdac_ohm",
        "cin_out_f", "cmiller_f", "miller_pole_hz",
        "amp_gain", "amp_pole1_hz", "amp_pole2_hz", "amp_pole3_hz", "amp_pole4_hz",
        "amp_zero_hz", "amp_zero2_hz", "amp_zero3_hz", "amp_cubic_per_v2",
        "cmp_delay_s", "cmp_offset_v",
        "dac_current_a", "dac_on_s", "dac_off_s", "dac_tau_on_s", "dac_tau_off_s",
        "noise_vrms", "steps_per_clock"
    };
    real values [PARAMETERS];
    bit  given  [PARAMETERS];

    real fs, band, period;
    real r1, r2, r3, r4, r5, r6, r7, r_dac;
    real c1, c2, c3, c_sum, c_x, c_y, c_mid, c_in_out, c_miller, miller_w;
    real amp_gain, cubic;
    real pole_w [AMP_POLES];
    real residue [AMP_POLES];
    real zero_w [3];
    string zero_names [3] = '{"amp_zero_hz", "amp_zero2_hz", "amp_zero3_hz"};
    int  poles, zeros;
    real cmp_delay, cmp_offset;
    real dac_current, dac_on, dac_off, tau_on, tau_off;
    real noise_vrms, noise_sigma;
    int  steps;

    // Run settings
    string parameter_file, output_file, mode;
    int    clocks, settle, seed;
    bit    rails;
    real   amplitude, tone_hz, offset;

    // Network and integration
    real cap_inverse [9];
    real state [STATES];
    real probe [STATES];
    real rate  [STATES];
    real k1 [STATES], k2 [STATES], k3 [STATES], k4 [STATES];
    int  segment_steps [3];
    real longest_step;
    real step_length [];
    real stage_time [];
    real pulse_table [];
    real tone_sin [], tone_cos [];
    int  lags;
    int  history [MAX_LAGS];

    // Noise generator
    bit [63:0] random_state;
    real       spare;
    bit        spare_ready;

    // =========================================================================
    // Text and errors
    // =========================================================================

    function automatic void fail(input string message);
        $display("divreso_model: error: %s", message);
        $fatal(1, "divreso_model stopped");
    endfunction

    function automatic bit is_blank(input byte c);
        return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic string trim(input string text);
        int first, last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && is_blank(text[first])) first++;
        while (last >= first && is_blank(text[last]))  last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    // A plain decimal number with an optional exponent, nothing before or after
    function automatic bit is_number(input string text);
        int i, digits, exponent;
        i = 0;
        digits = 0;
        exponent = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            while (i < text.len() && is_digit(text[i])) begin i++; exponent++; end
            if (exponent == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic int lookup(input string name);
        for (int k = 0; k < PARAMETERS; k++)
            if (names[k] == name) return k;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[lookup(name)];
    endfunction

    // =========================================================================
    // Parameter file
    // =========================================================================
    // Lines are blank, comments starting with #, or "name = value" in SI units.

    task automatic read_parameters(input string path);
        int    file, line_number, equals, count;
        string line, name, text;
        real   number;

        file = $fopen(path, "r");
        if (file == 0) fail($sformatf("cannot open parameter file '%s'", path));
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            line = trim(line);
            if (line.len() == 0 || line[0] == "#") continue;

            equals = -1;
            for (int k = line.len() - 1; k >= 0; k--) if (line[k] == "=") equals = k;
            if (equals <= 0 || equals == line.len() - 1)
                fail($sformatf("%s:%0d: expected 'name = value', got '%s'",
                               path, line_number, line));
            name = trim(line.substr(0, equals - 1));
            text = trim(line.substr(equals + 1, line.len() - 1));

            if (lookup(name) < 0)
                fail($sformatf("%s:%0d: unknown parameter '%s'", path, line_number, name));
            if (given[lookup(name)])
                fail($sformatf("%s:%0d: '%s' given twice", path, line_number, name));
            if (!is_number(text))
                fail($sformatf("%s:%0d: '%s' is not a number for %s",
                               path, line_number, text, name));
            count = $sscanf(text, "%f", number);
            if (count != 1 || number != number || number > 1e300 || number < -1e300)
                fail($sformatf("%s:%0d: '%s' is not a finite number for %s",
                               path, line_number, text, name));
            values[lookup(name)] = number;
            given[lookup(name)]  = 1;
        end
        $fclose(file);

        for (int k = 0; k < PARAMETERS; k++)
            if (!given[k]) fail($sformatf("%s: parameter '%s' is missing", path, names[k]));
    endtask

    function automatic real positive(input string name);
        if (!(value_of(name) > 0)) fail($sformatf("%s must be positive", name));
        return value_of(name);
    endfunction

    function automatic real not_negative(input string name);
        if (value_of(name) < 0) fail($sformatf("%s must not be negative", name));
        return value_of(name);
    endfunction

    task automatic take_parameters();
        real pole_hz;

        fs     = positive("fs_hz");
        band   = positive("band_hz");
        period = 1.0 / fs;
        if (band >= fs / 2) fail("band_hz must lie below fs_hz/2");

        r1 = positive("r1_ohm");  r2 = positive("r2_ohm");  r3 = positive("r3_ohm");
        r4 = positive("r4_ohm");  r5 = positive("r5_ohm");  r6 = positive("r6_ohm");
        r7 = positive("r7_ohm");  r_dac = positive("rdac_ohm");
        c1 = positive("c1_f");    c2 = positive("c2_f");    c3 = positive("c3_f");
        c_sum = not_negative("csum_f");
        c_x   = not_negative("cx_f");
        c_y   = not_negative("cy_f");

        c_mid    = not_negative("c4mid_f");
        c_in_out = not_negative("cin_out_f");
        c_miller = not_negative("cmiller_f");
        miller_w = 2 * PI * not_negative("miller_pole_hz");
        if (c_miller > 0 && !(miller_w > 0)) fail("cmiller_f needs a positive miller_pole_hz");

        amp_gain = positive("amp_gain");
        cubic    = value_of("amp_cubic_per_v2");
        poles = 0;
        for (int k = 1; k <= AMP_POLES; k++) begin
            pole_hz = not_negative($sformatf("amp_pole%0d_hz", k));
            if (pole_hz > 0) begin
                pole_w[poles] = 2 * PI * pole_hz;
                poles++;
            end
        end
        zeros = 0;
        foreach (zero_w[k]) begin
            pole_hz = not_negative(zero_names[k]);
            if (pole_hz > 0) begin
                zero_w[zeros] = 2 * PI * pole_hz;
                zeros++;
            end
        end
        if (poles == 0) fail("the op-amp needs at least one pole");
        if (zeros >= poles)
            fail("the op-amp needs more poles than zeros, so that its gain falls at high frequency");
        split_gain();

        cmp_delay   = not_negative("cmp_delay_s");
        cmp_offset  = value_of("cmp_offset_v");
        dac_current = positive("dac_current_a");
        dac_on      = not_negative("dac_on_s");
        dac_off     = positive("dac_off_s");
        tau_on      = not_negative("dac_tau_on_s");
        tau_off     = not_negative("dac_tau_off_s");
        // The pulse waits for the comparator decision.
        if (cmp_delay > dac_on) dac_on = cmp_delay;
        if (!(dac_on > 0 && dac_on < dac_off && dac_off < period))
            fail($sformatf("the DAC pulse must start after the clock edge and end before the next (on %g s, off %g s, period %g s)",
                           dac_on, dac_off, period));

        noise_vrms  = not_negative("noise_vrms");
        noise_sigma = noise_vrms / 2 * $sqrt(fs / (2 * band));

        if (value_of("steps_per_clock") != $rtoi(value_of("steps_per_clock")))
            fail("steps_per_clock must be a whole number");
        steps = $rtoi(value_of("steps_per_clock"));
        if (steps < 4 || steps > MAX_STEPS)
            fail($sformatf("steps_per_clock must lie between 4 and %0d", MAX_STEPS));
    endtask

    // =========================================================================
    // Network
    // =========================================================================
    // Node capacitances of s, x and v, inverted once:
    //   | csum+C1   -C1        0       |
    //   | -C1       cx+C1+C2   -C2     |
    //   | 0         -C2        cy+C2+C3 |

    task automatic invert_capacitance();
        real a, b, c, d, e, det;
        a = c_sum + c1;  b = -c1;
        c = c_x + c1 + c2;  d = -c2;
        e = c_y + c2 + c3;
        det = a * (c * e - d * d) - b * b * e;
        if (!(det > 0)) fail("node capacitance matrix is singular");
        cap_inverse[0] = (c * e - d * d) / det;
        cap_inverse[1] = -b * e / det;
        cap_inverse[2] = b * d / det;
        cap_inverse[3] = cap_inverse[1];
        cap_inverse[4] = a * e / det;
        cap_inverse[5] = -a * d / det;
        cap_inverse[6] = cap_inverse[2];
        cap_inverse[7] = cap_inverse[5];
        cap_inverse[8] = (a * c - b * b) / det;
    endtask

    // The op-amp is a sum of first-order sections, one for each pole, whose
    // weights are the residues of A(p). Its zeros then need no derivative.
    task automatic split_gain();
        for (int k = 0; k < poles; k++) begin
            residue[k] = amp_gain;
            for (int j = 0; j < zeros; j++) residue[k] *= 1 - pole_w[k] / zero_w[j];
            for (int j = 0; j < poles; j++) begin
                if (j == k) continue;
                if (pole_w[j] == pole_w[k]) fail("the op-amp poles must differ");
                residue[k] /= 1 - pole_w[k] / pole_w[j];
            end
        end
    endtask

    function automatic real linear_of_state();
        real sum;
        sum = 0;
        for (int k = 0; k < poles; k++) sum += state[FIRST_AMP + k];
        return -sum;
    endfunction

    function automatic real compressed(input real y_lin);
        return y_lin - cubic * y_lin * y_lin * y_lin;
    endfunction

    // With +rails=1 an overloaded record goes on as the op-amp would: past
    // the peak of the cubic its output stays at that peak, and it stops at
    // half the swing limit on either side. Below both the output is the
    // compressed one, so a record that never overloads is unchanged.
    function automatic real knee_input();
        return cubic > 0 ? 1 / $sqrt(3 * cubic) : 1e30;
    endfunction

    function automatic real railed(input real y_lin);
        real y_in, y;
        y_in = y_lin > knee_input() ? knee_input() : (y_lin < -knee_input() ? -knee_input() : y_lin);
        y    = compressed(y_in);
        if (y > SWING_LIMIT_V / 2) y = SWING_LIMIT_V / 2;
        if (y < -SWING_LIMIT_V / 2) y = -SWING_LIMIT_V / 2;
        return y;
    endfunction

    // d(output)/d(y_lin): the compressed slope, zero where the output is held
    function automatic real railed_slope(input real y_lin);
        real y;
        if (y_lin > knee_input() || y_lin < -knee_input()) return 0;
        y = compressed(y_lin);
        if (y > SWING_LIMIT_V / 2 || y < -SWING_LIMIT_V / 2) return 0;
        return 1 - 3 * cubic * y_lin * y_lin;
    endfunction

    // d/dt of probe into rate, for input u and DAC current i_dac
    task automatic slope(input real u, input real i_dac);
        real s, x, v, w, y_lin, dy_lin, y, dy, i_s, i_x, i_v, i_r4;
        s = probe[0];
        x = probe[1];
        v = probe[2];

        // op-amp sections
        y_lin  = 0;
        dy_lin = 0;
        for (int k = 0; k < poles; k++) begin
            rate[FIRST_AMP + k] = pole_w[k] * (residue[k] * s - probe[FIRST_AMP + k]);
            y_lin  -= probe[FIRST_AMP + k];
            dy_lin -= rate[FIRST_AMP + k];
        end

        // output compression, and the rails of an overloaded record
        if (rails) begin
            y  = railed(y_lin);
            dy = railed_slope(y_lin) * dy_lin;
        end else begin
            y  = compressed(y_lin);
            dy = (1 - 3 * cubic * y_lin * y_lin) * dy_lin;
        end

        // R4 as two halves with the substrate capacitance of the string
        // between them
        if (c_mid > 0) begin
            w       = probe[3];
            rate[3] = 2 / r4 * (y - w + x - w) / c_mid;
            i_r4    = 2 / r4 * (w - x);
        end else begin
            rate[3] = 0;
            i_r4    = (y - x) / r4;
        end

        // Miller part of the op-amp input, behind its first-stage pole
        rate[4] = miller_w * (s - probe[4]);

        // node currents, cin_out carrying the output slope into s
        i_s = (u - s) / r1 - s / r_dac + i_dac - c_miller * rate[4] + c_in_out * dy;
        i_x = (-u - x) / r6 + i_r4 - x / r2;
        i_v = (u - v) / r7 + (-y - v) / r5 - v / r3 + c3 * dy;

        rate[0] = cap_inverse[0] * i_s + cap_inverse[1] * i_x + cap_inverse[2] * i_v;
        rate[1] = cap_inverse[3] * i_s + cap_inverse[4] * i_x + cap_inverse[5] * i_v;
        rate[2] = cap_inverse[6] * i_s + cap_inverse[7] * i_x + cap_inverse[8] * i_v;
    endtask

    // =========================================================================
    // Step grid and DAC pulse
    // =========================================================================
    // Each clock is cut into three segments at the DAC edges, so that every
    // kink of the pulse falls on a step boundary.

    task automatic divide_clock(input int total);
        real lengths [3];
        lengths[0] = dac_on;
        lengths[1] = dac_off - dac_on;
        lengths[2] = period - dac_off;
        segment_steps[0] = $rtoi(total * lengths[0] / period + 0.5);
        segment_steps[2] = $rtoi(total * lengths[2] / period + 0.5);
        if (segment_steps[0] < 1) segment_steps[0] = 1;
        if (segment_steps[2] < 1) segment_steps[2] = 1;
        segment_steps[1] = total - segment_steps[0] - segment_steps[2];
        if (segment_steps[1] < 1)
            fail($sformatf("steps_per_clock %0d is too few for the DAC pulse", total));
        longest_step = 0;
        for (int k = 0; k < 3; k++)
            if (lengths[k] / segment_steps[k] > longest_step) longest_step = lengths[k] / segment_steps[k];
    endtask

    function automatic real rise(input real t, input real tau);
        if (t <= 0) return 0;
        if (tau == 0) return 1;
        return 1 - $exp(-t / tau);
    endfunction

    function automatic real pulse(input real t);
        return rise(t - dac_on, tau_on) - rise(t - dac_off, tau_off);
    endfunction

    // The three RK4 sample times of step j are stage_time[3j .. 3j+2]. The
    // first and last are pulled inside the step by a part in 10^9, so that an
    // ideal edge (tau 0) on a step boundary is read from the correct side.
    task automatic build_grid();
        int  point;
        real tau, start, length, nudge;

        divide_clock(steps);
        step_length = new[steps];
        stage_time  = new[3 * steps];
        point = 0;
        for (int k = 0; k < 3; k++) begin
            start  = (k == 0) ? 0 : (k == 1) ? dac_on : dac_off;
            length = (k == 0) ? dac_on : (k == 1) ? dac_off - dac_on : period - dac_off;
            for (int j = 0; j < segment_steps[k]; j++) begin
                step_length[point] = length / segment_steps[k];
                nudge = 1e-9 * step_length[point];
                stage_time[3 * point]     = start + j * step_length[point] + nudge;
                stage_time[3 * point + 1] = start + (j + 0.5) * step_length[point];
                stage_time[3 * point + 2] = start + (j + 1) * step_length[point] - nudge;
                point++;
            end
        end

        tau = (tau_on > tau_off) ? tau_on : tau_off;
        lags = 1 + $rtoi((dac_off - tau * $ln(TAIL_LEVEL)) / period);
        if (lags > MAX_LAGS)
            fail($sformatf("DAC edges of %g s outlast %0d clocks", tau, MAX_LAGS));
        pulse_table = new[lags * 3 * steps];
        for (int lag = 0; lag < lags; lag++)
            for (int k = 0; k < 3 * steps; k++)
                pulse_table[lag * 3 * steps + k] = pulse(lag * period + stage_time[k]);
    endtask

    // =========================================================================
    // Integration step check
    // =========================================================================
    // The loop is linearised about zero, the eigenvalues of h*J (h the longest
    // step) are found from the characteristic polynomial, and every fast mode
    // must lie inside the stability region of RK4.

    real jacobian [STATES * STATES];
    real poly [STATES + 1];
    real root_re [STATES], root_im [STATES];
    int  order;
    int  steps_needed;

    task automatic linearise();
        real saved_cubic;
        saved_cubic = cubic;
        cubic = 0;
        order = FIRST_AMP + poles;
        for (int j = 0; j < order; j++) begin
            for (int i = 0; i < STATES; i++) probe[i] = 0;
            probe[j] = 1;
            slope(0, 0);
            for (int i = 0; i < order; i++) jacobian[i * order + j] = rate[i];
        end
        cubic = saved_cubic;
    endtask

    // Faddeev-LeVerrier: det(zI - A) = sum poly[k] z^k, poly[order] = 1
    task automatic characteristic(input real scale);
        real a [STATES * STATES], m [STATES * STATES], product [STATES * STATES];
        real trace;
        for (int i = 0; i < order * order; i++) begin
            a[i] = scale * jacobian[i];
            m[i] = 0;
        end
        poly[order] = 1;
        for (int k = 1; k <= order; k++) begin
            for (int i = 0; i < order; i++)
                for (int j = 0; j < order; j++) begin
                    product[i * order + j] = 0;
                    for (int l = 0; l < order; l++)
                        product[i * order + j] += a[i * order + l] * m[l * order + j];
                end
            for (int i = 0; i < order * order; i++) m[i] = product[i];
            for (int i = 0; i < order; i++) m[i * order + i] += poly[order - k + 1];
            trace = 0;
            for (int i = 0; i < order; i++)
                for (int l = 0; l < order; l++)
                    trace += a[i * order + l] * m[l * order + i];
            poly[order - k] = -trace / k;
        end
    endtask

    task automatic complex_product(input real ar, ai, br, bi, output real pr, pi);
        pr = ar * br - ai * bi;
        pi = ar * bi + ai * br;
    endtask

    task automatic complex_quotient(input real ar, ai, br, bi, output real qr, qi);
        real d;
        d  = br * br + bi * bi;
        qr = (ar * br + ai * bi) / d;
        qi = (ai * br - ar * bi) / d;
    endtask

    task automatic evaluate(input real zr, zi, output real pr, pi);
        pr = 1;
        pi = 0;
        for (int k = order - 1; k >= 0; k--) begin
            complex_product(pr, pi, zr, zi, pr, pi);
            pr += poly[k];
        end
    endtask

    // Durand-Kerner iteration for every root at once
    task automatic find_roots();
        real radius, pr, pi, dr, di, tr, ti, change, size, worst;
        radius = 0;
        for (int k = 0; k < order; k++)
            if ((poly[k] < 0 ? -poly[k] : poly[k]) > radius) radius = poly[k] < 0 ? -poly[k] : poly[k];
        radius = 1 + radius;
        for (int k = 0; k < order; k++) begin
            root_re[k] = radius * $cos(2 * PI * k / order + 0.4);
            root_im[k] = radius * $sin(2 * PI * k / order + 0.4);
        end
        for (int iteration = 0; iteration < 2000; iteration++) begin
            worst = 0;
            for (int k = 0; k < order; k++) begin
                evaluate(root_re[k], root_im[k], pr, pi);
                dr = 1;
                di = 0;
                for (int j = 0; j < order; j++)
                    if (j != k) complex_product(dr, di, root_re[k] - root_re[j],
                                                root_im[k] - root_im[j], dr, di);
                complex_quotient(pr, pi, dr, di, tr, ti);
                root_re[k] -= tr;
                root_im[k] -= ti;
                change = $sqrt(tr * tr + ti * ti);
                size   = $sqrt(root_re[k] * root_re[k] + root_im[k] * root_im[k]);
                if (change > worst * (size > 1 ? size : 1)) worst = change / (size > 1 ? size : 1);
            end
            if (worst < 1e-15) break;
        end

        for (int k = 0; k < order; k++) begin
            real scale;
            evaluate(root_re[k], root_im[k], pr, pi);
            size  = $sqrt(root_re[k] * root_re[k] + root_im[k] * root_im[k]);
            scale = 0;
            for (int j = 0; j <= order; j++)
                scale += (poly[j] < 0 ? -poly[j] : poly[j]) * size ** j;
            if ($sqrt(pr * pr + pi * pi) > 1e-9 * scale)
                fail("the modes of the linearised loop could not be found");
        end
    endtask

    // |R(z)| of RK4, R(z) = 1 + z + z^2/2 + z^3/6 + z^4/24
    task automatic rk4_gain(input real zr, zi, output real gain);
        real pr, pi, sr, si;
        sr = 1;
        si = 0;
        pr = 1;
        pi = 0;
        for (int k = 1; k <= 4; k++) begin
            complex_product(pr, pi, zr / k, zi / k, pr, pi);
            sr += pr;
            si += pi;
        end
        gain = $sqrt(sr * sr + si * si);
    endtask

    task automatic check_steps();
        real longest, gain, zr, zi;
        bit  stable;

        divide_clock(steps);
        longest = longest_step;
        linearise();
        characteristic(longest);
        find_roots();

        for (int k = 0; k < order; k++)
            if (root_re[k] > 0 && $sqrt(root_re[k] ** 2 + root_im[k] ** 2) >= SLOW_MODE)
                fail($sformatf("the loop has a growing mode at %g MHz; the op-amp loop in the network is unstable",
                               $sqrt(root_re[k] ** 2 + root_im[k] ** 2) / longest / (2 * PI) / 1e6));

        // fewest steps per clock that hold every fast mode
        steps_needed = 0;
        for (int total = 4; total <= MAX_STEPS && steps_needed == 0; total++) begin
            divide_clock(total);
            stable = 1;
            for (int k = 0; k < order; k++) begin
                zr = root_re[k] * longest_step / longest;
                zi = root_im[k] * longest_step / longest;
                if ($sqrt(zr * zr + zi * zi) >= SLOW_MODE) begin
                    rk4_gain(zr, zi, gain);
                    if (gain >= 1) stable = 0;
                end
            end
            if (stable) steps_needed = total;
        end
        if (steps_needed == 0)
            fail($sformatf("no step count up to %0d holds the fast modes of the loop", MAX_STEPS));
        if (steps < steps_needed)
            fail($sformatf("steps_per_clock %0d is unstable for the op-amp poles given; at least %0d are needed",
                           steps, steps_needed));
        divide_clock(steps);
    endtask

    // =========================================================================
    // Noise
    // =========================================================================
    // xorshift64 with a splitmix64 seed and Box-Muller, so that every simulator
    // draws the same sequence.

    task automatic seed_noise(input int value);
        bit [63:0] z;
        z = 64'(value) + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        random_state = (z == 0) ? 64'h2545F4914F6CDD1D : z;
        spare_ready  = 0;
    endtask

    task automatic uniform(output real value);
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 7);
        random_state = random_state ^ (random_state << 17);
        // (0, 1], so that the logarithm below stays finite
        value = (real'(random_state >> 11) + 1.0) / 9007199254740992.0;
    endtask

    task automatic gaussian(output real value);
        real first, second, radius;
        if (spare_ready) begin
            spare_ready = 0;
            value = spare;
        end else begin
            uniform(first);
            uniform(second);
            radius      = $sqrt(-2.0 * $ln(first));
            spare       = radius * $sin(2 * PI * second);
            spare_ready = 1;
            value       = radius * $cos(2 * PI * second);
        end
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    task automatic read_settings();
        if (!$value$plusargs("params=%s", parameter_file)) fail("+params=FILE is required");
        if (!$value$plusargs("mode=%s", mode)) mode = "tone";
        if (mode != "tone" && mode != "impulse" && mode != "open" && mode != "check")
            fail($sformatf("unknown mode '%s' (tone, impulse, open, check)", mode));
        if (mode != "check" && !$value$plusargs("out=%s", output_file)) fail("+out=FILE is required");
        if (mode != "check" && !$value$plusargs("clocks=%d", clocks)) fail("+clocks=N is required");
        if (!$value$plusargs("settle=%d", settle)) settle = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0;
        if (!$value$plusargs("fin=%f", tone_hz)) tone_hz = 0;
        if (!$value$plusargs("offset=%f", offset)) offset = 0;
        if (!$value$plusargs("rails=%d", rails)) rails = 0;
        if (mode != "check" && clocks < 1) fail("+clocks must be positive");
        if (settle < 0) fail("+settle must not be negative");
    endtask

    task automatic run();
        int  file, bit_value, overload_clock, stages;
        real u_held, i_dac, y_lin, y, peak, h, phase;
        bit  open_loop, with_input;

        file = $fopen(output_file, "w");
        if (file == 0) fail($sformatf("cannot write '%s'", output_file));
        open_loop  = mode != "tone";
        with_input = mode != "impulse";
        stages = 3 * steps;

        // Open-loop responses feed linear fits, so these runs leave out the
        // output compression and the swing limit. The response of one full DAC
        // pulse can pass the supply with no quantizer to turn it.
        if (open_loop) cubic = 0;

        tone_sin = new[stages];
        tone_cos = new[stages];
        for (int k = 0; k < stages; k++) begin
            tone_sin[k] = $sin(2 * PI * tone_hz * stage_time[k]);
            tone_cos[k] = $cos(2 * PI * tone_hz * stage_time[k]);
        end
        for (int i = 0; i < STATES; i++) state[i] = 0;
        for (int lag = 0; lag < MAX_LAGS; lag++) history[lag] = 0;
        seed_noise(seed);
        peak = 0;
        overload_clock = -1;

        for (int n = 0; n < settle + clocks && (rails || overload_clock < 0); n++) begin
            real clock_sin, clock_cos, amplitude_half, noise;

            // quantizer at the clock edge
            y = rails ? railed(linear_of_state()) : compressed(linear_of_state());
            for (int lag = lags - 1; lag > 0; lag--) history[lag] = history[lag - 1];
            if (open_loop) begin
                history[0] = (!with_input && n == 0) ? 1 : 0;
                if (n >= settle) $fdisplay(file, "%.17e", y);
            end else begin
                bit_value  = (2 * y < cmp_offset) ? 1 : -1;
                history[0] = bit_value;
                if (n >= settle) $fdisplay(file, "%0d", bit_value);
            end

            // input of this clock, noise in closed loop only
            amplitude_half = with_input ? amplitude / 2 : 0;
            u_held         = with_input ? offset / 2 : 0;
            if (!open_loop) begin
                gaussian(noise);
                u_held += noise_sigma * noise;
            end
            phase     = 2 * PI * tone_hz * n * period;
            clock_sin = $sin(phase);
            clock_cos = $cos(phase);

            for (int j = 0; j < steps; j++) begin
                real u_at [3], i_at [3];
                for (int stage = 0; stage < 3; stage++) begin
                    int k;
                    k = 3 * j + stage;
                    u_at[stage] = u_held + amplitude_half
                                 * (clock_sin * tone_cos[k] + clock_cos * tone_sin[k]);
                    i_dac = 0;
                    for (int lag = 0; lag < lags; lag++)
                        i_dac += history[lag] * pulse_table[lag * stages + k];
                    i_at[stage] = -dac_current * i_dac;
                end
                h = step_length[j];

                // RK4
                for (int i = 0; i < STATES; i++) probe[i] = state[i];
                slope(u_at[0], i_at[0]);
                for (int i = 0; i < STATES; i++) begin k1[i] = rate[i]; probe[i] = state[i] + h / 2 * rate[i]; end
                slope(u_at[1], i_at[1]);
                for (int i = 0; i < STATES; i++) begin k2[i] = rate[i]; probe[i] = state[i] + h / 2 * rate[i]; end
                slope(u_at[1], i_at[1]);
                for (int i = 0; i < STATES; i++) begin k3[i] = rate[i]; probe[i] = state[i] + h * rate[i]; end
                slope(u_at[2], i_at[2]);
                for (int i = 0; i < STATES; i++) begin
                    k4[i] = rate[i];
                    state[i] += h / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]);
                end

                y_lin = linear_of_state();
                y     = compressed(y_lin);
                if (!open_loop && (!(2 * y <= SWING_LIMIT_V && 2 * y >= -SWING_LIMIT_V)
                                   || 3 * cubic * y_lin * y_lin > 1)) begin
                    if (overload_clock < 0) overload_clock = n;
                    if (!rails) break;
                end
                if (rails) y = railed(y_lin);
                if (n >= settle && (2 * y > peak || -2 * y > peak)) peak = 2 * y > 0 ? 2 * y : -2 * y;
            end
        end
        $fclose(file);

        $display("model: clocks = %0d", clocks);
        $display("model: vout_pk = %.17g", peak);
        $display("model: overload_clock = %0d", overload_clock);
    endtask

    initial begin
        read_settings();
        read_parameters(parameter_file);
        take_parameters();
        invert_capacitance();
        check_steps();
        build_grid();
        if (mode == "check") begin
            for (int k = 0; k < PARAMETERS; k++)
                $display("model: %s = %.17g", names[k], values[k]);
            $display("model: steps_needed = %0d", steps_needed);
        end else begin
            run();
        end
        $finish;
    end

endmodule
