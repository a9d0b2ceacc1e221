// Self-checking testbench of the RUDBIQ model on known answers
`timescale 1ns / 1ps

module rudbiq_tb;

    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = 100.0;
    localparam real C_TOTAL = 1.2e-9;
    localparam real G_M2 = 53.0e-6;
    localparam real TAU_A = 12.0e-6;
    localparam real TRIM_STEP = 1.0 / 1.06;
    localparam real VDD = 3.3;

    // lossless multiplier, no pole pair and no parasitics: a plain series RLC
    localparam real INDUCTANCE = TAU_A / G_M2;
    localparam real F0 = 1.0 / (2.0 * PI * $sqrt(INDUCTANCE * C_TOTAL));
    localparam real Q = G_M2 * $sqrt(INDUCTANCE / C_TOTAL);

    real vin = 1.1, vdd = VDD, vout, vcm;
    real noisy_out, noisy_vcm;
    logic [2:0] trim = 3'd4;
    integer failures = 0;
    bit expect_number = 1;

    rudbiq #(.C_MUL(1.0e-9), .R_MUL(0.0), .C_F(0.2e-9), .G_M2(G_M2), .TAU_A(TAU_A), .F_POLE(0.0),
             .G_N(0.0), .C_N(0.0), .TRIM_STEP(TRIM_STEP), .GAIN(1.0), .OFFSET(0.0), .A2(0.0), .A3(0.0),
             .V_LOW(0.05), .V_HIGH(0.5), .KNEE(0.01), .STEP_NS(STEP_NS)) dut (
        .vin(vin), .vdd(vdd), .trim(trim), .vout(vout), .vcm(vcm));

    rudbiq #(.NOISE_WHITE(1.0e-22), .NOISE_CORNER(500.0), .STEP_NS(STEP_NS)) noisy (
        .vin(vin), .vdd(vdd), .trim(3'd4), .vout(noisy_out), .vcm(noisy_vcm));

    // never a NaN where a number is due
    always #(STEP_NS) begin
        if (expect_number && (vout != vout || noisy_out != noisy_out)) begin
            $display("FAIL: output is not a number at %t", $time);
            failures++;
            expect_number = 0;
        end
    end

    task automatic check(input string name, input real value, input real expected, input real tolerance);
        if (value != value || (value - expected > tolerance) || (expected - value > tolerance)) begin
            $display("FAIL: %s is %g, expected %g within %g", name, value, expected, tolerance);
            failures++;
        end else begin
            $display("ok: %s is %g, expected %g", name, value, expected);
        end
    endtask

    // amplitude and phase of OUT at one frequency, over whole periods after settling
    task automatic tone(input real frequency, input real peak, input real settle, input integer periods,
                        output real gain, output real phase);
        real t, in_phase, quadrature, deviation;
        longint samples, count;
        count = 0;
        in_phase = 0.0;
        quadrature = 0.0;
        samples = longint'((settle + periods / frequency) / (STEP_NS * 1.0e-9));
        for (longint sample = 0; sample < samples; sample++) begin
            t = sample * STEP_NS * 1.0e-9;
            vin = vcm + peak * $sin(2.0 * PI * frequency * t);
            #(STEP_NS);
            if (t >= settle) begin
                deviation = vout - vcm;
                in_phase = in_phase + deviation * $sin(2.0 * PI * frequency * t);
                quadrature = quadrature + deviation * $cos(2.0 * PI * frequency * t);
                count++;
            end
        end
        gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / count / peak;
        phase = $atan2(quadrature, in_phase) * 180.0 / PI;
    endtask

    real gain, phase;

    initial begin
        #(STEP_NS * 1.5);

        // DC passes at unity gain
        vin = vcm + 0.1;
        #(3.0e6);
        check("DC gain", (vout - vcm) / 0.1, 1.0, 1.0e-4);

        // a tone at f0 comes out at Q, 90 degrees behind
        tone(F0, 0.05, 2.0e-3, 10, gain, phase);
        check("gain at f0 over Q", gain / Q, 1.0, 0.01);
        check("phase at f0", phase, -90.0, 1.0);

        // code 0 lowers f0 by four trim steps
        trim = 3'd0;
        tone(F0 * TRIM_STEP ** 4, 0.05, 2.0e-3, 10, gain, phase);
        check("gain at code 0 f0 over Q", gain / Q, 1.0, 0.01);
        check("phase at code 0 f0", phase, -90.0, 1.0);

        // a large sine stops at the rails
        trim = 3'd4;
        vin = vcm - 2.0;
        #(1.0e6);
        check("lowest OUT", vout, 0.05, 0.02);
        vin = vcm + 3.0;
        #(1.0e6);
        check("highest OUT", vout, VDD - 0.5, 0.02);

        // an unknown code gives no number
        expect_number = 0;
        trim = 3'bx1x;
        #(STEP_NS * 3);
        if (vout == vout) begin
            $display("FAIL: an unknown trim code still gives a number");
            failures++;
        end

        if (failures == 0 && noisy_out == noisy_out && noisy_out != noisy_vcm)
            $display("PASS");
        else
            $fatal(1, "%0d checks failed", failures);
        $finish;
    end

endmodule
