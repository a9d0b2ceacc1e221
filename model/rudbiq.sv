// RUDBIQ real-number model
//
// The filter is the series RLC of the circuit, stepped with the trapezoidal rule at a fixed
// step: the multiplier (C_MUL with its series loss) and Cf between IN and N, and at N the
// synthetic inductor, its parasitic pole pair, conductance and capacitance. The difference
// amplifier copies IN - N to OUT through a second- and third-order term and soft limits at
// both rails, and a seeded current at N gives the output noise its density and flicker.
`timescale 1ns / 1ps

module rudbiq #(
    // multiplier between IN and N
    parameter real C_MUL = 1.0e-9,
    parameter real R_MUL = 550.0,
    parameter real C_F = 200.0e-12,

    // inductor at N, code 4: Y_N = G_M2 / ((1 + s TAU_A) P(s)) + G_N + s C_N, no P(s) for F_POLE 0
    parameter real G_M2 = 53.0e-6,
    parameter real TAU_A = 12.0e-6,
    parameter real F_POLE = 400.0e3,
    parameter real Q_POLE = 1.2,
    parameter real G_N = 0.0,
    parameter real C_N = 0.0,
    parameter real TRIM_STEP = 0.9434,

    // difference amplifier and output swing
    parameter real GAIN = 1.0,
    parameter real OFFSET = 0.0,
    parameter real VCM_SHARE = 1.0 / 3.0,
    parameter real A2 = 0.0,
    parameter real A3 = 0.0,
    parameter real V_LOW = 0.08,
    parameter real V_HIGH = 0.9,
    parameter real KNEE = 0.02,

    // noise current at N, A^2/Hz, and its flicker corner
    parameter real NOISE_WHITE = 0.0,
    parameter real NOISE_CORNER = 0.0,
    parameter integer SEED = 1,

    parameter real STEP_NS = 50.0
) (
    input  real        vin,
    input  real        vdd,
    input  logic [2:0] trim,
    output real        vout,
    output real        vcm
);

    localparam real PI = 3.14159265358979;
    localparam real H = STEP_NS * 1.0e-9;
    localparam real HALF = H / 2.0;

    // flicker from relaxation processes, two a decade from 10 Hz to 100 kHz
    localparam integer FLICKER_TERMS = 9;
    localparam real FLICKER_SHARE = 0.7330;

    // companion conductances of the capacitors
    localparam real G_CF = 2.0 * C_F / H;
    localparam real G_CN = 2.0 * C_N / H;
    localparam real G_MUL = 1.0 / (R_MUL + HALF / C_MUL);

    // pole pair P(s) = 1 + s / (w Q) + s^2 / w^2
    localparam real W_POLE = 2.0 * PI * F_POLE;
    localparam real PAIR_DAMP = HALF * W_POLE / Q_POLE;
    localparam real PAIR_SPRING = HALF * HALF * W_POLE * W_POLE;
    localparam real PAIR_DENOMINATOR = 1.0 + PAIR_DAMP + PAIR_SPRING;
    localparam real PAIR_GAIN = PAIR_SPRING / PAIR_DENOMINATOR;
    localparam bit PAIR = F_POLE > 0.0;

    // state: IN - VCM and N - VCM, Cf and C_N currents, multiplier charge voltage and current
    real u = 0.0, v = 0.0;
    real i_cf = 0.0, i_cn = 0.0, q_mul = 0.0, i_mul = 0.0;
    // state: lag at X, pole pair output and its slope
    real a = 0.0, b = 0.0, slope = 0.0;
    real noise = 0.0;
    real flicker [FLICKER_TERMS];
    real flicker_keep [FLICKER_TERMS];
    real flicker_scale [FLICKER_TERMS];
    real white_scale;
    integer seed = SEED;
    logic [2:0] trim_applied = 3'bxxx;

    real ratio, g_gyrator, tau, lag_keep, lag_gain, g_total;
    real u_next, v_next, i_mul_next, a_next, b_next, slope_next;
    real a_history, b_history, j_cf, j_mul, j_cn, j_z;
    real y, shaped;

    function automatic real softplus(input real x);
        softplus = x > 40.0 ? x : $ln(1.0 + $exp(x));
    endfunction

    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // output stage: polynomial, then soft limits at VSS + V_LOW and VDD - V_HIGH
    function automatic real output_stage(input real deviation, input real common, input real supply);
        real p, upper, lower;
        p = deviation + A2 * deviation * deviation + A3 * deviation * deviation * deviation;
        upper = supply - V_HIGH - common;
        lower = V_LOW - common;
        output_stage = common + p - KNEE * softplus((p - upper) / KNEE)
                                  + KNEE * softplus((lower - p) / KNEE);
    endfunction

    // noise current for the next step
    task automatic draw_noise();
        real sum;
        sum = white_scale * gaussian();
        for (int term = 0; term < FLICKER_TERMS; term++) begin
            flicker[term] = flicker_keep[term] * flicker[term] + flicker_scale[term] * gaussian();
            sum = sum + flicker[term];
        end
        noise = sum;
    endtask

    // a sample held for one step has a density of 2 H sigma^2
    initial begin
        real corner;
        white_scale = $sqrt(NOISE_WHITE / (2.0 * H));
        for (int term = 0; term < FLICKER_TERMS; term++) begin
            corner = 10.0 * 10.0 ** (term / 2.0);
            flicker_keep[term] = $exp(-2.0 * PI * corner * H);
            flicker_scale[term] = (1.0 - flicker_keep[term])
                * $sqrt(FLICKER_SHARE * NOISE_WHITE * NOISE_CORNER / corner / (2.0 * H));
            flicker[term] = 0.0;
        end
        vout = 0.0;
        vcm = 0.0;
    end

    always #(STEP_NS) begin
        vcm = VCM_SHARE * vdd;

        // trim scales Ra and R_deg together
        if (trim !== trim_applied) begin
            trim_applied = trim;
            ratio = TRIM_STEP ** ($signed({1'b0, trim}) - 4);
            g_gyrator = G_M2 / ratio;
            tau = TAU_A * ratio;
            lag_gain = H / (2.0 * tau + H);
            lag_keep = (2.0 * tau - H) / (2.0 * tau + H);
        end

        u_next = vin - vcm;
        if (NOISE_WHITE > 0.0)
            draw_noise();

        // every branch current is G * v_next + J
        j_cf = -G_CF * (u - v) - i_cf;
        j_mul = -G_MUL * (q_mul + HALF / C_MUL * i_mul);
        j_cn = -G_CN * v - i_cn;
        a_history = lag_keep * a + lag_gain * v;
        if (PAIR) begin
            b_history = b + HALF * slope + HALF * (slope * (1.0 - PAIR_DAMP - PAIR_SPRING)
                        + HALF * W_POLE * W_POLE * (a + a_history - 2.0 * b)) / PAIR_DENOMINATOR;
            j_z = g_gyrator * b_history;
            g_total = g_gyrator * PAIR_GAIN * lag_gain + G_N;
        end else begin
            j_z = g_gyrator * a_history;
            g_total = g_gyrator * lag_gain + G_N;
        end

        // current into N from IN equals the current out of N
        v_next = ((G_CF + G_MUL) * u_next + j_cf + j_mul + noise - j_cn - j_z)
                 / (G_CF + G_MUL + G_CN + g_total);

        // advance the branches
        i_cf = G_CF * (u_next - v_next) + j_cf;
        i_mul_next = G_MUL * (u_next - v_next) + j_mul;
        q_mul = q_mul + HALF / C_MUL * (i_mul + i_mul_next);
        i_mul = i_mul_next;
        i_cn = G_CN * v_next + j_cn;
        a_next = a_history + lag_gain * v_next;
        if (PAIR) begin
            slope_next = (slope * (1.0 - PAIR_DAMP - PAIR_SPRING)
                          + HALF * W_POLE * W_POLE * (a + a_next - 2.0 * b)) / PAIR_DENOMINATOR;
            b_next = b + HALF * (slope + slope_next);
        end else begin
            slope_next = 0.0;
            b_next = a_next;
        end

        u = u_next;
        v = v_next;
        a = a_next;
        b = b_next;
        slope = slope_next;

        // difference amplifier
        y = GAIN * (u - v) + OFFSET;
        shaped = output_stage(y, vcm, vdd);
        vout = $isunknown(trim) ? 0.0 / 0.0 : shaped;
    end

endmodule
