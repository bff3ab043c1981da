`timescale 1ns / 1ps

module lazosc_model #(
    // sensor, Butterworth-van Dyke
    parameter real LM = 4.42e-3,
    parameter real CM = 0.442e-12,
    parameter real RM = 500.0,
    parameter real C0 = 2.0e-12,

    // amplifier network at VDD0, small signal: xin and xout to ground, xin to xout, transconductance
    parameter real VDD0  = 1.8,
    parameter real C1    = 6.0e-12,
    parameter real G1    = 0.0,
    parameter real C2    = 24.0e-12,
    parameter real G2    = 0.0,
    parameter real CF    = 0.0,
    parameter real GF    = 1.0 / 2.4e6,
    parameter real GM_RE = 250.0e-6,
    parameter real GM_IM = 0.0,

    // xin node and transconductance at the xin amplitudes A1 < A2 < A3
    parameter real A1       = 0.3,
    parameter real C1_A1    = 6.0e-12,
    parameter real G1_A1    = 0.0,
    parameter real GM_RE_A1 = 200.0e-6,
    parameter real GM_IM_A1 = 0.0,
    parameter real A2       = 0.45,
    parameter real C1_A2    = 6.0e-12,
    parameter real G1_A2    = 0.0,
    parameter real GM_RE_A2 = 170.0e-6,
    parameter real GM_IM_A2 = 0.0,
    parameter real A3       = 0.6,
    parameter real C1_A3    = 6.0e-12,
    parameter real G1_A3    = 0.0,
    parameter real GM_RE_A3 = 140.0e-6,
    parameter real GM_IM_A3 = 0.0,

    // relative change per volt of supply
    parameter real C1_PER_V = 0.0,
    parameter real C2_PER_V = 0.0,
    parameter real GM_PER_V = 0.0,

    // start-up: bias settled after T_SETTLE, growth from A_START
    parameter real T_SETTLE = 3.0e-6,
    parameter real A_START  = 10.0e-6,

    // squarer: trip point above the mean of xin, delay to osc_clk
    parameter real V_TRIP  = 0.0,
    parameter real T_DELAY = 5.0e-9
) (
    input  logic en,
    input  real  lm_scale,
    input  real  vdd,
    output logic osc_clk
);

    localparam real PI = 3.14159265358979;

    // piecewise linear in the xin amplitude, from the small-signal value at zero
    function automatic real at_amplitude(input real a, p0, p1, p2, p3);
        if (a <= A1)      return p0 + (p1 - p0) * a / A1;
        else if (a <= A2) return p1 + (p2 - p1) * (a - A1) / (A2 - A1);
        else              return p2 + (p3 - p2) * (a - A2) / (A3 - A2);
    endfunction

    // impedance that the motional arm sees between xin and xout, its real part or its imaginary part:
    //   ya = G1 + jwC1, yb = G2 + jwC2, yf = GF + jw(CF + C0), gm = GM_RE + jGM_IM
    //   Zc = (ya + yb + gm) / (ya yb + yf (ya + yb + gm))
    function automatic real network(input real w, a, v, input bit imaginary);
        real ya_re, ya_im, yb_re, yb_im, yf_re, yf_im, gm_re, gm_im;
        real sum_re, sum_im, den_re, den_im, norm;
        ya_re = at_amplitude(a, G1, G1_A1, G1_A2, G1_A3);
        ya_im = w * at_amplitude(a, C1, C1_A1, C1_A2, C1_A3) * (1.0 + C1_PER_V * (v - VDD0));
        yb_re = G2;
        yb_im = w * C2 * (1.0 + C2_PER_V * (v - VDD0));
        yf_re = GF;
        yf_im = w * (CF + C0);
        gm_re = at_amplitude(a, GM_RE, GM_RE_A1, GM_RE_A2, GM_RE_A3) * (1.0 + GM_PER_V * (v - VDD0));
        gm_im = at_amplitude(a, GM_IM, GM_IM_A1, GM_IM_A2, GM_IM_A3) * (1.0 + GM_PER_V * (v - VDD0));
        sum_re = ya_re + yb_re + gm_re;
        sum_im = ya_im + yb_im + gm_im;
        den_re = ya_re * yb_re - ya_im * yb_im + yf_re * sum_re - yf_im * sum_im;
        den_im = ya_re * yb_im + ya_im * yb_re + yf_re * sum_im + yf_im * sum_re;
        norm = den_re * den_re + den_im * den_im;
        if (imaginary) return (sum_im * den_re - sum_re * den_im) / norm;
        else           return (sum_re * den_re + sum_im * den_im) / norm;
    endfunction

    // reactance of the loop: motional arm plus network
    function automatic real reactance(input real w, a, v, scale);
        return w * LM * scale - 1.0 / (w * CM) + network(w, a, v, 1'b1);
    endfunction

    function automatic real negative_resistance(input real w, a, v);
        return -network(w, a, v, 1'b0);
    endfunction

    // oscillation where the loop reactance is zero, by secant steps from series resonance
    function automatic real angular_frequency(input real a, v, scale);
        real w0, w1, x0, x1, w2;
        w0 = 1.0 / $sqrt(LM * scale * CM);
        w1 = w0 * 1.01;
        x0 = reactance(w0, a, v, scale);
        x1 = reactance(w1, a, v, scale);
        for (int i = 0; i < 30 && x1 != x0; i++) begin
            w2 = w1 - x1 * (w1 - w0) / (x1 - x0);
            w0 = w1;
            x0 = x1;
            w1 = w2;
            x1 = reactance(w1, a, v, scale);
            if ((w1 - w0) < 1.0e-12 * w1 && (w0 - w1) < 1.0e-12 * w1) break;
        end
        return w1;
    endfunction

    // settled xin amplitude, where the negative resistance has fallen to RM; zero if it never exceeds RM
    function automatic real final_amplitude(input real v, scale);
        real low, high, middle;
        low = 0.0;
        high = 2.0 * A3;
        if (negative_resistance(angular_frequency(0.0, v, scale), 0.0, v) <= RM) return 0.0;
        if (negative_resistance(angular_frequency(high, v, scale), high, v) > RM) return high;
        for (int i = 0; i < 40; i++) begin
            middle = 0.5 * (low + high);
            if (negative_resistance(angular_frequency(middle, v, scale), middle, v) > RM) low = middle;
            else                                                                             high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real wrapped(input real time_s, period);
        return time_s - period * $floor(time_s / period);
    endfunction

    // absolute times in seconds, so that rounding to the time step does not build up
    task automatic wait_until(input real time_s);
        if (time_s * 1.0e9 > $realtime) #(time_s * 1.0e9 - $realtime);
    endtask

    // oscillator state, one update per cycle
    real amplitude;
    real omega;
    real settled;
    real last_scale;
    real last_vdd;
    real enabled_at;
    real next_start;

    initial begin
        amplitude  = 0.0;
        omega      = 0.0;
        settled    = 0.0;
        last_scale = -1.0;
        last_vdd   = -1.0;
        enabled_at = 0.0;
        next_start = 0.0;
        osc_clk    = 1'b0;
    end

    // each cycle: frequency and growth at the present amplitude, then the squarer's two edges
    // where the sine crosses V_TRIP, late by T_DELAY
    always begin : cycle
        real period, growth, grown, trip, rise, fall, start, now;

        if (!en) begin
            amplitude = 0.0;
            osc_clk   = 1'b0;
            @(posedge en);
            enabled_at = $realtime * 1.0e-9;
        end

        now = $realtime * 1.0e-9;
        if (amplitude == 0.0 && now - enabled_at < T_SETTLE) begin
            #((T_SETTLE - (now - enabled_at)) * 1.0e9);
            if (en) amplitude = A_START;
            next_start = $realtime * 1.0e-9;
        end else begin
            if (lm_scale != last_scale || vdd != last_vdd) begin
                settled    = final_amplitude(vdd, lm_scale);
                last_scale = lm_scale;
                last_vdd   = vdd;
                omega      = 0.0;
            end
            if (amplitude != settled || omega == 0.0) omega = angular_frequency(amplitude, vdd, lm_scale);
            period = 2.0 * PI / omega;

            // envelope of a series resonator with net resistance RM - Rneg
            growth = (negative_resistance(omega, amplitude, vdd) - RM) / (2.0 * LM * lm_scale);
            grown = amplitude * $exp(growth * period);
            if (settled > 0.0 && (amplitude - settled) * (grown - settled) <= 0.0) amplitude = settled;
            else if (grown < 1.0e-9)                                                amplitude = 0.0;
            else                                                                    amplitude = grown;

            start      = next_start;
            next_start = start + period;
            if (amplitude > V_TRIP && amplitude > -V_TRIP) begin
                trip = $asin(V_TRIP / amplitude);
                rise = wrapped(T_DELAY + trip / omega, period);
                fall = wrapped(T_DELAY + (PI - trip) / omega, period);
                if (rise < fall) begin
                    wait_until(start + rise);
                    osc_clk = en;
                    wait_until(start + fall);
                    osc_clk = 1'b0;
                end else begin
                    wait_until(start + fall);
                    osc_clk = 1'b0;
                    wait_until(start + rise);
                    osc_clk = en;
                end
            end
            wait_until(next_start);
        end
    end

endmodule
