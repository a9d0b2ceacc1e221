`timescale 1ns / 1ps

// Calibration sequencer of the I/Q pair. A rising edge of cal first sets the shared trim code
// with a three-bit SAR on channel I's f0 detector, then runs a six-bit offset SAR on both
// channels at once, and ends with done high and every output held. Time is counted in phases of
// ratio clock cycles, twelve to a reference period. Every output is a register loaded with its
// value for the next cycle, so each output edge falls exactly on a phase boundary.
module tune (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       power_ok,
    input  logic [8:0] ratio,
    input  logic       cal,
    input  logic       dec_i,
    input  logic       dec_q,
    output logic [2:0] trim,
    output logic [5:0] ofs_i,
    output logic [5:0] ofs_q,
    output logic [1:0] sel_i,
    output logic [1:0] sel_q,
    output logic       sample,
    output logic       strobe,
    output logic       enable,
    output logic       mode,
    output logic       done
);

    // Gray order, so that every step of the wave changes one select bit and a skew between
    // the bits never passes through the signal input
    localparam logic [1:0] SIGNAL = 2'd0;
    localparam logic [1:0] PLUS = 2'd1;
    localparam logic [1:0] MIDDLE = 2'd3;
    localparam logic [1:0] MINUS = 2'd2;
    localparam logic [2:0] TRIM_RESET = 3'd4;

    typedef enum logic [2:0] {
        IDLE,
        TUNE_SETTLE,
        TUNE_STEP,
        OFFSET_SETTLE,
        OFFSET_STEP
    } stage_t;

    // reset synchroniser
    // power_ok gates the asynchronous reset, so DVDD lost mid-calibration returns every output
    // to its reset value at once, without waiting for a clock.
    logic hard_reset_n, reset_meta, reset_n;

    assign hard_reset_n = rst_n & power_ok;

    always_ff @(posedge clk or negedge hard_reset_n) begin
        if (!hard_reset_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // cal request synchroniser
    // A cal level held high through reset counts as a rising edge, so a calibration cut short by
    // power_ok starts again once DVDD is back.
    logic cal_meta, cal_sync, cal_last, start;
    stage_t stage;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal_meta <= 1'b0;
            cal_sync <= 1'b0;
            cal_last <= 1'b0;
        end else begin
            cal_meta <= cal;
            cal_sync <= cal_meta;
            cal_last <= cal_sync;
        end
    end

    // a ratio of zero would make 512-cycle phases, so such a request is refused
    assign start = cal_sync && !cal_last && stage == IDLE && ratio != 9'd0;

    // sequencer state
    logic [8:0] cycle, cycle_next, period_ratio;
    logic [3:0] phase, phase_next;
    logic [1:0] slot, slot_next;
    stage_t stage_next;
    logic [2:0] step_mask, step_mask_next;
    logic [2:0] below, below_next;
    logic [5:0] bit_mask, bit_mask_next;
    logic [5:0] kept_i, kept_i_next, kept_q, kept_q_next;
    logic dec_i_held, dec_q_held;
    logic last_cycle, last_phase, period_end, finish;

    assign last_cycle = cycle >= period_ratio - 9'd1;
    assign last_phase = phase == 4'd11;
    assign period_end = last_cycle && last_phase;

    always_comb begin
        stage_next = stage;
        cycle_next = cycle;
        phase_next = phase;
        slot_next = slot;
        step_mask_next = step_mask;
        below_next = below;
        bit_mask_next = bit_mask;
        kept_i_next = kept_i;
        kept_q_next = kept_q;
        finish = 1'b0;

        if (start) begin
            stage_next = TUNE_SETTLE;
            cycle_next = '0;
            phase_next = '0;
            slot_next = '0;
            step_mask_next = 3'b100;
            below_next = '0;
        end else if (stage != IDLE) begin
            cycle_next = last_cycle ? 9'd0 : cycle + 9'd1;
            if (last_cycle)
                phase_next = last_phase ? 4'd0 : phase + 4'd1;

            if (period_end) begin
                case (stage)
                    TUNE_SETTLE:
                        stage_next = TUNE_STEP;

                    // below counts the codes whose f0 lies under the reference
                    TUNE_STEP:
                        if (slot != 2'd2) begin
                            slot_next = slot + 2'd1;
                        end else begin
                            slot_next = '0;
                            if (!dec_i_held)
                                below_next = below | step_mask;
                            step_mask_next = step_mask >> 1;
                            if (step_mask == 3'b001)
                                stage_next = OFFSET_SETTLE;
                        end

                    OFFSET_SETTLE: begin
                        stage_next = OFFSET_STEP;
                        slot_next = '0;
                        bit_mask_next = 6'b100000;
                        kept_i_next = '0;
                        kept_q_next = '0;
                    end

                    // offset bits, both channels
                    OFFSET_STEP:
                        if (slot == 2'd0) begin
                            slot_next = 2'd1;
                        end else begin
                            slot_next = '0;
                            if (dec_i_held)
                                kept_i_next = kept_i | bit_mask;
                            if (dec_q_held)
                                kept_q_next = kept_q | bit_mask;
                            bit_mask_next = bit_mask >> 1;
                            if (bit_mask == 6'b000001) begin
                                stage_next = IDLE;
                                finish = 1'b1;
                            end
                        end

                    default:
                        stage_next = IDLE;
                endcase
            end
        end
    end

    // outputs for the next cycle
    logic tuning, offsetting;
    logic [1:0] reference, sel_i_next, sel_q_next;
    logic sample_next, strobe_next, enable_next, mode_next, done_next;
    logic [2:0] trim_next;
    logic [5:0] ofs_i_next, ofs_q_next, code_i, code_q;

    assign tuning = stage_next == TUNE_SETTLE || stage_next == TUNE_STEP;
    assign offsetting = stage_next == OFFSET_SETTLE || stage_next == OFFSET_STEP;

    // The period starts at the rising zero crossing of the wave's fundamental, half a phase
    // before the +a step, because the detector reads OUT at T/4 and 3T/4 of that fundamental.
    always_comb begin
        case (phase_next)
            4'd1, 4'd2, 4'd3, 4'd4: reference = PLUS;
            4'd7, 4'd8, 4'd9, 4'd10: reference = MINUS;
            default: reference = MIDDLE;
        endcase
    end

    // offset binary to two's complement
    assign code_i = (kept_i_next | bit_mask_next) ^ 6'b100000;
    assign code_q = (kept_q_next | bit_mask_next) ^ 6'b100000;

    always_comb begin
        sel_i_next = tuning ? reference : offsetting ? MIDDLE : SIGNAL;
        sel_q_next = offsetting ? MIDDLE : SIGNAL;
        enable_next = tuning || offsetting;
        mode_next = offsetting;

        sample_next = (stage_next == TUNE_STEP || stage_next == OFFSET_STEP)
            && slot_next == 2'd1 && phase_next == 4'd8;
        strobe_next = (stage_next == TUNE_STEP && slot_next == 2'd2 && phase_next == 4'd3)
            || (stage_next == OFFSET_STEP && slot_next == 2'd1 && phase_next == 4'd10);

        if (stage_next == TUNE_STEP)
            trim_next = (below_next | step_mask_next) - 3'd1;
        else if (stage_next == OFFSET_SETTLE)
            trim_next = below_next;
        else
            trim_next = trim;

        ofs_i_next = (stage_next == OFFSET_STEP || finish) ? code_i : ofs_i;
        ofs_q_next = (stage_next == OFFSET_STEP || finish) ? code_q : ofs_q;

        done_next = finish || (done && !start);
    end

    // registers
    // The clock enable holds the divider, the sequencer and every output still after done.
    logic running;

    assign running = start || stage != IDLE;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            stage <= IDLE;
            period_ratio <= 9'd1;
            cycle <= '0;
            phase <= '0;
            slot <= '0;
            step_mask <= '0;
            below <= '0;
            bit_mask <= '0;
            kept_i <= '0;
            kept_q <= '0;
            dec_i_held <= 1'b0;
            dec_q_held <= 1'b0;
            trim <= TRIM_RESET;
            ofs_i <= '0;
            ofs_q <= '0;
            sel_i <= SIGNAL;
            sel_q <= SIGNAL;
            sample <= 1'b0;
            strobe <= 1'b0;
            enable <= 1'b0;
            mode <= 1'b0;
            done <= 1'b0;
        end else if (running) begin
            // ratio is taken once a calibration, at its start
            if (start)
                period_ratio <= ratio;

            stage <= stage_next;
            cycle <= cycle_next;
            phase <= phase_next;
            slot <= slot_next;
            step_mask <= step_mask_next;
            below <= below_next;
            bit_mask <= bit_mask_next;
            kept_i <= kept_i_next;
            kept_q <= kept_q_next;

            // The decisions are taken on the edge where strobe falls, one phase after the
            // comparators latched, and held until the next strobe.
            if (strobe && !strobe_next) begin
                dec_i_held <= dec_i;
                dec_q_held <= dec_q;
            end

            trim <= trim_next;
            ofs_i <= ofs_i_next;
            ofs_q <= ofs_q_next;
            sel_i <= sel_i_next;
            sel_q <= sel_q_next;
            sample <= sample_next;
            strobe <= strobe_next;
            enable <= enable_next;
            mode <= mode_next;
            done <= done_next;
        end
    end

endmodule
