// Self-checking testbench of tune against behavioural channels and comparators
`timescale 1ns / 1ps

module tune_tb;

    localparam real PI = 3.14159265358979;
    localparam real Q = 0.71;
    localparam real CODE_STEP = 1.06;
    localparam real AMPLITUDE = 0.25;
    localparam real OFFSET_STEP = 2.3e-3;
    localparam real CRYSTAL_NS = 1.0e3 / 26.0;
    localparam real SLOW_CLOCK_NS = 1.0e6 / 117.12;
    localparam real BASE_NOMINAL = 10.0e3 / (CODE_STEP ** 4);

    // stimulus
    logic clk = 1'bx;
    logic rst_n = 1'bx, power_ok = 1'bx, cal = 1'bx, dec_i = 1'bx, dec_q = 1'bx;
    logic [8:0] ratio = 'x;
    logic [2:0] trim;
    logic [5:0] ofs_i, ofs_q;
    logic [1:0] sel_i, sel_q;
    logic sample, strobe, enable, mode, done;

    tune dut (.*);

    wire [26:0] outputs = {trim, ofs_i, ofs_q, sel_i, sel_q, sample, strobe, enable, mode, done};

    integer failures = 0;
    real clock_ns = CRYSTAL_NS;
    bit clock_on = 0;
    longint edges = 0;

    always #(clock_ns / 2.0) if (clock_on) clk = !clk;

    always @(posedge clk) edges++;

    task automatic check(input string name, input bit pass);
        if (pass) begin
            $display("PASS: %s", name);
        end else begin
            $display("FAIL: %s", name);
            failures++;
        end
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // behavioural channels
    // Index 0 is channel I, 1 is channel Q. The filter state is OUT and its slope over w0, stepped
    // once a clock with the exact zero-order-hold update of a second-order low pass.
    real f0_base[2], offset_zero[2];
    real out_now[2], slope[2], held[2];
    real phi[8][8], gamma[4][8];
    bit detector_ideal = 0;
    bit model_on = 0;
    bit [7:0] seen = '0;
    logic [2:0] trim_at_sample;

    function automatic real frequency_ref();
        return 1.0e9 / (12.0 * ratio * clock_ns);
    endfunction

    function automatic real f0_of(input integer channel, input integer code);
        return f0_base[channel] * CODE_STEP ** code;
    endfunction

    function automatic real level(input logic [1:0] select);
        case (select)
            2'd1: return AMPLITUDE;
            2'd2: return -AMPLITUDE;
            default: return 0.0;
        endcase
    endfunction

    function automatic real offset_of(input integer channel, input logic [5:0] code);
        return offset_zero[channel] - $signed(code) * OFFSET_STEP;
    endfunction

    function automatic real out_of(input integer channel);
        return out_now[channel] + offset_of(channel, channel == 0 ? ofs_i : ofs_q);
    endfunction

    // ZOH step matrices from the Taylor series of exp([[A, B], [0, 0]] dt)
    task automatic discretise(input integer channel);
        real w, dt;
        real m[9], term[9], next[9], sum[9];
        dt = clock_ns * 1.0e-9;
        for (int code = 0; code < 8; code++) begin
            w = 2.0 * PI * f0_of(channel, code);
            m = '{0.0, w * dt, 0.0, -w * dt, -w * dt / Q, w * dt, 0.0, 0.0, 0.0};
            for (int i = 0; i < 9; i++) begin
                sum[i] = i % 4 == 0 ? 1.0 : 0.0;
                term[i] = sum[i];
            end
            for (int k = 1; k < 30; k++) begin
                for (int r = 0; r < 3; r++)
                    for (int c = 0; c < 3; c++) begin
                        next[3 * r + c] = 0.0;
                        for (int j = 0; j < 3; j++)
                            next[3 * r + c] += term[3 * r + j] * m[3 * j + c] / k;
                    end
                for (int i = 0; i < 9; i++) begin
                    term[i] = next[i];
                    sum[i] += term[i];
                end
            end
            phi[4 * channel + 0][code] = sum[0];
            phi[4 * channel + 1][code] = sum[1];
            phi[4 * channel + 2][code] = sum[3];
            phi[4 * channel + 3][code] = sum[4];
            gamma[2 * channel + 0][code] = sum[2];
            gamma[2 * channel + 1][code] = sum[5];
        end
    endtask

    task automatic set_channels(input real base_i, input real base_q, input real zero_i,
                                input real zero_q);
        f0_base = '{base_i, base_q};
        offset_zero = '{zero_i, zero_q};
        out_now = '{0.0, 0.0};
        slope = '{0.0, 0.0};
        discretise(0);
        discretise(1);
    endtask

    // DUT outputs are read here before the edge updates them
    always @(posedge clk) begin
        if (model_on) begin
            for (int channel = 0; channel < 2; channel++) begin
                real input_level, y, s;
                input_level = level(channel == 0 ? sel_i : sel_q);
                y = out_now[channel];
                s = slope[channel];
                out_now[channel] = phi[4 * channel][trim] * y + phi[4 * channel + 1][trim] * s
                    + gamma[2 * channel][trim] * input_level;
                slope[channel] = phi[4 * channel + 2][trim] * y + phi[4 * channel + 3][trim] * s
                    + gamma[2 * channel + 1][trim] * input_level;
            end
        end
    end

    // comparators
    // The decision appears 50 ns after strobe rises and turns to noise 20 ns after it falls.
    always @(negedge sample) begin
        trim_at_sample = trim;
        held[0] = mode ? level(sel_i) : out_of(0);
        held[1] = mode ? level(sel_q) : out_of(1);
    end

    always @(posedge strobe) begin
        #50;
        if (mode) begin
            dec_i = out_of(0) - held[0] > 0.0;
            dec_q = out_of(1) - held[1] > 0.0;
        end else if (detector_ideal) begin
            dec_i = f0_of(0, trim_at_sample) > frequency_ref();
            dec_q = $urandom;
        end else begin
            dec_i = out_of(0) - held[0] > 0.0;
            dec_q = out_of(1) - held[1] > 0.0;
        end
    end

    always @(negedge strobe) begin
        #20;
        dec_i = $urandom;
        dec_q = $urandom;
    end

    // output activity
    integer toggles = 0;
    bit watch = 0;

    always @(outputs) if (watch) toggles++;

    // sequences
    task automatic start_clock(input real period_ns, input integer m);
        clock_on = 0;
        #(clock_ns);
        clock_ns = period_ns;
        ratio = m;
        clk = 0;
        clock_on = 1;
    endtask

    task automatic reset_dut();
        rst_n = 0;
        power_ok = 1;
        cal = 0;
        cycles(3);
        #(clock_ns / 4.0);
        rst_n = 1;
        cycles(4);
    endtask

    task automatic calibrate(output real elapsed_us, output bit finished);
        realtime begun;
        real limit_ns;
        finished = 0;
        limit_ns = 30.0 * 12.0 * ratio * clock_ns;
        cal = 0;
        cycles(4);
        #(clock_ns / 3.0);
        cal = 1;
        begun = $realtime;
        fork
            begin
                wait (!done);
                @(posedge done);
                finished = 1;
            end
            #(limit_ns);
        join_any
        disable fork;
        elapsed_us = ($realtime - begun) / 1.0e3;
        cal = 0;
        cycles(2);
    endtask

    function automatic integer expected_code();
        for (int code = 0; code < 8; code++)
            if (f0_of(0, code) > frequency_ref())
                return code;
        return 7;
    endfunction

    // a code whose f0 lies within 1.5 % of the reference may flip either way with a real filter
    function automatic bit near_boundary();
        for (int code = 0; code < 8; code++)
            if (f0_of(0, code) / frequency_ref() > 0.985 && f0_of(0, code) / frequency_ref() < 1.015)
                return 1;
        return 0;
    endfunction

    task automatic sweep_f0(input string label, input integer points, input real span,
                            inout bit [7:0] seen);
        integer wrong = 0, unsure = 0, code;
        real elapsed_us, base;
        bit finished;
        for (int point = 0; point < points; point++) begin
            base = BASE_NOMINAL * (1.0 - span + 2.0 * span * point / (points - 1));
            set_channels(base, base * 1.01, 0.0, 0.0);
            calibrate(elapsed_us, finished);
            code = expected_code();
            if (!finished || trim !== code) begin
                if (finished && !detector_ideal && near_boundary()
                        && (trim == code - 1 || trim == code + 1)) begin
                    unsure++;
                end else begin
                    wrong++;
                    $display("  %s: f0 base %.1f Hz, code %0d, expected %0d", label, base, trim, code);
                end
            end
            if (finished && trim === code)
                seen[code] = 1;
        end
        $display("  %s: %0d points, %0d wrong, %0d within 1.5 %% of a boundary", label, points, wrong,
                 unsure);
        check({label, " gives the nearest code"}, wrong == 0);
    endtask

    task automatic sweep_offset(input string label, input integer points);
        integer wrong = 0;
        real elapsed_us, zero_i, zero_q, left_i, left_q;
        bit finished;
        for (int point = 0; point < points; point++) begin
            zero_i = -70.0e-3 + 140.0e-3 * point / (points - 1);
            zero_q = 70.0e-3 - 140.0e-3 * point / (points - 1) + 0.7e-3;
            set_channels(BASE_NOMINAL, BASE_NOMINAL, zero_i, zero_q);
            calibrate(elapsed_us, finished);
            left_i = offset_of(0, ofs_i);
            left_q = offset_of(1, ofs_q);
            if (!finished || left_i > OFFSET_STEP || left_i < -OFFSET_STEP
                    || left_q > OFFSET_STEP || left_q < -OFFSET_STEP) begin
                wrong++;
                $display("  %s: offsets %.1f and %.1f mV left %.2f and %.2f mV", label, zero_i * 1e3,
                         zero_q * 1e3, left_i * 1e3, left_q * 1e3);
            end
        end
        check({label, " leaves both offsets within one step"}, wrong == 0);
    endtask

    function automatic bit at_reset();
        return trim === 3'd4 && ofs_i === 6'd0 && ofs_q === 6'd0 && sel_i === 2'd0 && sel_q === 2'd0
            && enable === 1'b0 && mode === 1'b0 && sample === 1'b0 && strobe === 1'b0 && done === 1'b0;
    endfunction

    // edge positions in clock cycles
    longint enable_rises[$], plus_starts[$], sample_falls[$], strobe_rises[$], strobe_falls[$],
        mode_rises[$], done_rises[$];

    always @(posedge enable) enable_rises.push_back(edges);
    always @(sel_i) if (sel_i == 2'd1) plus_starts.push_back(edges);
    always @(negedge sample) sample_falls.push_back(edges);
    always @(posedge strobe) strobe_rises.push_back(edges);
    always @(negedge strobe) strobe_falls.push_back(edges);
    always @(posedge mode) mode_rises.push_back(edges);
    always @(posedge done) done_rises.push_back(edges);

    task automatic forget_edges();
        enable_rises.delete();
        plus_starts.delete();
        sample_falls.delete();
        strobe_rises.delete();
        strobe_falls.delete();
        mode_rises.delete();
        done_rises.delete();
    endtask

    task automatic check_position(input string name, input longint position, input longint phases);
        check($sformatf("%s at %0d phases (%0d cycles)", name, phases, position),
              position == phases * ratio);
    endtask

    initial begin
        real elapsed_us;
        bit finished;
        integer unknown;

        // every input unknown, then reset
        #100;
        rst_n = 0;
        #10;
        unknown = 0;
        for (int b = 0; b < $bits(outputs); b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz)
                unknown++;
        check($sformatf("no unknown output in reset with every other input unknown (%0d)", unknown),
              unknown == 0);
        clk = 0;
        clock_on = 1;
        cycles(5);
        power_ok = 1;
        rst_n = 1;
        cycles(20);
        unknown = 0;
        for (int b = 0; b < $bits(outputs); b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz)
                unknown++;
        check($sformatf("no unknown output after release with unknown cal, ratio and decisions (%0d)",
                        unknown), unknown == 0);

        // phase positions at a small ratio
        start_clock(SLOW_CLOCK_NS, 5);
        reset_dut();
        model_on = 1;
        set_channels(BASE_NOMINAL, BASE_NOMINAL, 10.0e-3, -10.0e-3);
        forget_edges();
        calibrate(elapsed_us, finished);
        begin
            longint origin;
            origin = enable_rises[0];
            check_position("+a starts", plus_starts[0] - origin, 1);
            check_position("first f0 sample falls", sample_falls[0] - origin, 2 * 12 + 9);
            check_position("first f0 strobe rises", strobe_rises[0] - origin, 3 * 12 + 3);
            check_position("first f0 strobe falls", strobe_falls[0] - origin, 3 * 12 + 4);
            check_position("offset calibration starts", mode_rises[0] - origin, 10 * 12);
            check_position("first offset sample falls", sample_falls[3] - origin, 12 * 12 + 9);
            check_position("first offset strobe rises", strobe_rises[3] - origin, 12 * 12 + 10);
            check_position("done rises", done_rises[0] - origin, 23 * 12);
            check($sformatf("9 samples and strobes (%0d, %0d)", sample_falls.size(), strobe_rises.size()),
                  sample_falls.size() == 9 && strobe_rises.size() == 9);
        end

        // f0 search at m = 1, ideal detector and filter model
        start_clock(SLOW_CLOCK_NS, 1);
        reset_dut();
        detector_ideal = 1;
        sweep_f0("m = 1, ideal detector", 101, 0.25, seen);
        detector_ideal = 0;
        sweep_f0("m = 1, filter model", 101, 0.25, seen);
        check($sformatf("every code is the answer at least once (seen %b)", seen), seen == 8'hff);

        // offset search at m = 1
        sweep_offset("m = 1", 57);

        // the crystal clock, m = 222
        start_clock(CRYSTAL_NS, 222);
        reset_dut();
        sweep_f0("m = 222, filter model", 11, 0.25, seen);
        sweep_offset("m = 222", 5);

        set_channels(BASE_NOMINAL * 0.9, BASE_NOMINAL * 0.9, 33.0e-3, -51.0e-3);
        calibrate(elapsed_us, finished);
        $display("  calibration time at 26 MHz, m = 222: %.1f us", elapsed_us);
        check("done rises within 2.5 ms at 26 MHz", finished && elapsed_us < 2500.0);

        // nothing moves after done
        watch = 1;
        toggles = 0;
        #(3.0e6);
        watch = 0;
        check($sformatf("no output toggles in 3 ms after done (%0d)", toggles), toggles == 0);

        // cal, done, cal, done
        set_channels(BASE_NOMINAL * 1.2, BASE_NOMINAL * 1.2, -44.0e-3, 12.0e-3);
        calibrate(elapsed_us, finished);
        check($sformatf("second calibration ends at code %0d, offsets %0d and %0d", trim,
                        $signed(ofs_i), $signed(ofs_q)),
              finished && trim == expected_code() && $signed(ofs_i) == -20 && $signed(ofs_q) == 5);
        set_channels(BASE_NOMINAL * 0.8, BASE_NOMINAL * 0.8, 4.0e-3, 60.0e-3);
        calibrate(elapsed_us, finished);
        check($sformatf("third calibration ends at code %0d, offsets %0d and %0d", trim,
                        $signed(ofs_i), $signed(ofs_q)),
              finished && trim == expected_code() && $signed(ofs_i) == 1 && $signed(ofs_q) == 26);

        // reset and power_ok low in the middle of a calibration
        start_clock(SLOW_CLOCK_NS, 1);
        for (int which = 0; which < 2; which++) begin
            string name;
            name = which == 0 ? "rst_n" : "power_ok";
            set_channels(BASE_NOMINAL * 1.1, BASE_NOMINAL * 1.1, 20.0e-3, 20.0e-3);
            cal = 0;
            cycles(4);
            cal = 1;
            cycles(150);
            check($sformatf("calibration is running before %s falls", name), enable === 1'b1);
            #(clock_ns / 3.0);
            if (which == 0) rst_n = 0;
            else power_ok = 0;
            #1;
            check($sformatf("%s low returns every output to reset at once", name), at_reset());
            cycles(5);
            check($sformatf("outputs stay at reset while %s is low", name), at_reset());
            if (which == 0) begin
                cal = 0;
                rst_n = 1;
                cycles(5);
                check("outputs stay at reset after rst_n rises with cal low", at_reset());
                calibrate(elapsed_us, finished);
            end else begin
                // cal is still high, so the calibration starts again by itself
                power_ok = 1;
                finished = 0;
                fork
                    begin
                        @(posedge done);
                        finished = 1;
                    end
                    #(30.0 * 12.0 * ratio * clock_ns);
                join_any
                disable fork;
                cal = 0;
            end
            check($sformatf("a calibration after %s completes", name),
                  finished && trim == expected_code());
        end

        // a ratio of zero is refused, and done stays as the last calibration left it
        ratio = 9'd0;
        cal = 0;
        cycles(4);
        cal = 1;
        cycles(200);
        check("a cal edge with ratio 0 starts nothing", enable === 1'b0 && done === 1'b1);
        cal = 0;

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "FAIL");
        $finish;
    end

endmodule
