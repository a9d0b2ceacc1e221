// Records of the RUDBIQ model for the model bench, the sweeps and the two-tone runs
//
// Each line of the +jobs file is one record: name, settle and record time in seconds, the
// sample decimation, the trim code, 1 for the noisy model, a step in volts applied after the
// settle time, the number of tones and then a frequency and a peak for each. IN is VCM plus
// the tones and the step; NAME.txt in +out receives time, IN and OUT over the record.
`timescale 1ns / 1ps
`include "rudbiq_params.svh"

module rudbiq_bench;

    localparam real STEP_NS = `RUDBIQ_STEP_NS;
    localparam real PI = 3.14159265358979;
    localparam integer MOST_TONES = 8;

    real vdd = `RUDBIQ_VDD;
    real vin = 0.0;
    logic [2:0] code = 3'd4;
    real out_quiet, out_noisy, vcm_quiet, vcm_noisy;

    rudbiq #(`RUDBIQ_FILTER) quiet (
        .vin(vin), .vdd(vdd), .trim(code), .vout(out_quiet), .vcm(vcm_quiet));
`ifndef RUDBIQ_QUIET
    rudbiq #(`RUDBIQ_FILTER, `RUDBIQ_NOISE) noisy (
        .vin(vin), .vdd(vdd), .trim(code), .vout(out_noisy), .vcm(vcm_noisy));
`else
    assign out_noisy = 0.0 / 0.0;
`endif

    string jobs, folder, name;
    integer file, record_file, fields, decimate, code_value, noisy_on, tones;
    real settle, record, step, out;
    real frequency [MOST_TONES];
    real peak [MOST_TONES];
    real t, level;
    longint sample, first, total;

    initial begin
        if (!$value$plusargs("jobs=%s", jobs))
            $fatal(1, "no +jobs file");
        if (!$value$plusargs("out=%s", folder))
            $fatal(1, "no +out folder");
        file = $fopen(jobs, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", jobs);

        // half a step after the model, so IN never changes as it samples
        #(STEP_NS * 1.5);

        while (1) begin
            fields = $fscanf(file, "%s %f %f %d %d %d %f %d",
                             name, settle, record, decimate, code_value, noisy_on, step, tones);
            if (fields <= 0)
                break;
            if (fields != 8 || tones < 0 || tones > MOST_TONES || decimate < 1)
                $fatal(1, "garbled job line for %s", name);
            for (int k = 0; k < tones; k++)
                if ($fscanf(file, "%f %f", frequency[k], peak[k]) != 2)
                    $fatal(1, "garbled tone in job %s", name);

            code = code_value[2:0];
            record_file = $fopen({folder, "/", name, ".txt"}, "w");
            if (record_file == 0)
                $fatal(1, "cannot write %s/%s.txt", folder, name);
            $fwrite(record_file, "time vin vout\n");

            // the first recorded sample comes before the step
            first = longint'(settle / (STEP_NS * 1.0e-9));
            total = first + longint'(record / (STEP_NS * 1.0e-9));
            for (sample = 0; sample <= total; sample++) begin
                t = sample * STEP_NS * 1.0e-9;
                level = vcm_quiet;
                for (int k = 0; k < tones; k++)
                    level = level + peak[k] * $sin(2.0 * PI * frequency[k] * t);
                if (sample > first)
                    level = level + step;
                vin = level;
                #(STEP_NS);

                out = noisy_on ? out_noisy : out_quiet;
                if (out != out)
                    $fatal(1, "model output is not a number in %s at %g s", name, t);
                if (sample >= first && ((sample - first) % decimate) == 0)
                    $fwrite(record_file, "%.9e %.12e %.12e\n", (sample - first) * STEP_NS * 1.0e-9, vin, out);
            end
            $fclose(record_file);
        end

        $fclose(file);
        $finish;
    end

endmodule
