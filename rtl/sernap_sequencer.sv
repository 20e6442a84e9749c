`timescale 1ns / 1ps

module sernap_sequencer #(
    parameter int SETTLE_WORDS = 15625,
    parameter int CAL_TIMEOUT = 8192,
    parameter int ACQUIRE_MIN = 128,
    parameter int ACQUIRE_TIMEOUT = 8192,
    parameter int TRAIN_TIMEOUT = 16384,
    parameter int SYNC_TIMEOUT = 1024,
    parameter int LOCK_VOTES = 24,
    parameter int LOCK_LEVEL = 64,
    parameter int FROZEN_WORDS = 8,
    parameter int WAKE_WORDS = 16,
    parameter int PAUSE_WORDS = 64,
    parameter int RECOVER_WORDS = 256,
    parameter int FREQUENCY_WORDS = 8192
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              cal_request,
    input  logic              cdr_enable,
    input  logic              train_request,
    input  logic              cal_done,
    input  logic              train_done,
    input  logic              synced,
    input  logic              idle,
    input  logic signed [5:0] late,
    input  logic signed [5:0] level_error,
    output logic [3:0]        state,
    output logic              locked,
    output logic              timeout,
    output logic              restart,
    output logic              pd,
    output logic              cal,
    output logic              ck_en,
    output logic              vcm_fast,
    output logic              cal_start,
    output logic              train_start,
    output logic              loop_run,
    output logic              adapt,
    output logic              check_sync,
    output logic              check_count,
    output logic              hold,
    output logic              boost,
    output logic              recall,
    output logic              pause,
    output logic              slow,
    output logic              slow_update
);

    localparam logic [3:0] OFF = 4'd0;
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] CALIBRATE = 4'd2;
    localparam logic [3:0] ACQUIRE = 4'd3;
    localparam logic [3:0] TRAIN = 4'd4;
    localparam logic [3:0] SYNC = 4'd5;
    localparam logic [3:0] RUN = 4'd6;
    localparam logic [3:0] IDLE = 4'd7;
    localparam logic [3:0] WAKE = 4'd8;

    logic [15:0] words;
    logic [15:0] next_words;
    logic [3:0] next_state;
    logic step_over;
    logic [3:0] after_settle;
    logic [3:0] after_cal;
    logic [3:0] after_acquire;

    logic [5:0] window_words;
    logic signed [11:0] late_sum;
    logic signed [11:0] level_sum;
    logic signed [11:0] late_total;
    logic signed [11:0] level_total;
    logic quiet;
    logic quiet_before;

    // idle waits until the slow average has run FREQUENCY_WORDS words, four time constants, from
    // the 64-word average that acquisition left, which follows the interpolator's step pattern
    logic [13:0] run_words;
    logic settled;

    assign settled = run_words == 14'(FREQUENCY_WORDS);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            run_words <= '0;
        else if (state == OFF)
            run_words <= '0;
        else if (slow_update && !settled)
            run_words <= run_words + 14'd1;
    end

    always_comb begin
        after_acquire = train_request ? TRAIN : SYNC;
        after_cal = cdr_enable ? ACQUIRE : SYNC;
        after_settle = cal_request ? CALIBRATE : after_cal;

        step_over = 1'b0;
        next_state = state;
        case (state)
            OFF: if (enable) next_state = SETTLE;
            SETTLE: if (words == 16'(SETTLE_WORDS - 1)) next_state = after_settle;
            CALIBRATE: begin
                step_over = words == 16'(CAL_TIMEOUT - 1);
                if (cal_done || step_over) next_state = after_cal;
            end
            ACQUIRE: begin
                step_over = words == 16'(ACQUIRE_TIMEOUT - 1);
                if (locked || step_over) next_state = after_acquire;
            end
            TRAIN: begin
                step_over = words == 16'(TRAIN_TIMEOUT - 1);
                if (train_done || step_over) next_state = SYNC;
            end
            SYNC: begin
                step_over = words == 16'(SYNC_TIMEOUT - 1);
                if (synced || step_over) next_state = RUN;
            end

            RUN: if (idle && settled) next_state = IDLE;
            IDLE: if (!idle) next_state = WAKE;
            WAKE: if (words == 16'(FROZEN_WORDS + WAKE_WORDS - 1)) next_state = SYNC;
            default: next_state = OFF;
        endcase
        if (!enable)
            next_state = OFF;
        next_words = next_state == state ? words + 16'd1 : 16'd0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            words <= '0;
            timeout <= 1'b0;
            restart <= 1'b0;
            cal_start <= 1'b0;
            train_start <= 1'b0;
        end else begin
            state <= next_state;
            words <= next_words;
            restart <= state == OFF && next_state == SETTLE;
            cal_start <= next_state == CALIBRATE && state != CALIBRATE;
            train_start <= next_state == TRAIN && state != TRAIN;
            if (state == OFF && next_state == SETTLE)
                timeout <= 1'b0;
            else if (step_over && next_state != OFF)
                timeout <= 1'b1;
        end
    end

    // lock: two quiet 64-word windows of detector votes and level errors
    always_comb begin
        late_total = late_sum + 12'(late);
        level_total = level_sum + 12'(level_error);
        quiet = (late_total <= 12'(LOCK_VOTES) && late_total >= -12'(LOCK_VOTES))
            && (level_total <= 12'(LOCK_LEVEL) && level_total >= -12'(LOCK_LEVEL));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_words <= '0;
            late_sum <= '0;
            level_sum <= '0;
            quiet_before <= 1'b0;
            locked <= 1'b0;
        end else if (state != ACQUIRE) begin
            window_words <= '0;
            late_sum <= '0;
            level_sum <= '0;
            quiet_before <= 1'b0;
            if (state == OFF)
                locked <= 1'b0;
        end else begin
            window_words <= window_words + 6'd1;
            late_sum <= late_total;
            level_sum <= level_total;
            if (window_words == 6'd63) begin
                late_sum <= '0;
                level_sum <= '0;
                quiet_before <= quiet;
                if (quiet && quiet_before && words >= 16'(ACQUIRE_MIN))
                    locked <= 1'b1;
            end
        end
    end

    // pads and analog controls
    // from ck_en falling until FROZEN_WORDS after it rises the slicers' latches repeat stale
    // decisions, so votes, level and checker are frozen and the loop advances by FREQ alone
    logic frozen;
    logic waking;

    always_comb begin
        frozen = next_state == IDLE || (next_state == WAKE && next_words < 16'(FROZEN_WORDS));
        waking = next_state == WAKE && next_words >= 16'(FROZEN_WORDS);
    end

    // words since the wake, held at RECOVER_WORDS. The integrator is paused for PAUSE_WORDS, so
    // the phase that the idle left is taken out by the proportional path, and the slow average
    // resumes only after RECOVER_WORDS, so that the recovery does not reach FREQ.
    logic [8:0] woken;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            woken <= 9'(RECOVER_WORDS);
        else if (next_state == OFF)
            woken <= 9'(RECOVER_WORDS);
        else if (next_state == IDLE)
            woken <= '0;
        else if (woken != 9'(RECOVER_WORDS))
            woken <= woken + 9'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd <= 1'b1;
            cal <= 1'b0;
            ck_en <= 1'b1;
            vcm_fast <= 1'b0;
            loop_run <= 1'b0;
            adapt <= 1'b0;
            check_sync <= 1'b0;
            check_count <= 1'b0;
            hold <= 1'b0;
            boost <= 1'b0;
            recall <= 1'b0;
            pause <= 1'b0;
            slow <= 1'b0;
            slow_update <= 1'b0;
        end else begin
            pd <= next_state == OFF || next_state == IDLE;
            cal <= next_state == CALIBRATE;
            ck_en <= next_state != IDLE;
            vcm_fast <= next_state == SETTLE;
            loop_run <= cdr_enable && (next_state == ACQUIRE || next_state == TRAIN || next_state == SYNC
                                       || next_state == RUN || next_state == IDLE || next_state == WAKE);
            adapt <= next_state == ACQUIRE || next_state == TRAIN || next_state == SYNC
                     || next_state == RUN || waking;
            check_sync <= next_state == SYNC || waking;
            check_count <= next_state == RUN;
            hold <= frozen;
            boost <= waking;
            recall <= state == RUN && next_state == IDLE;
            pause <= next_state == WAKE || woken < 9'(PAUSE_WORDS - 1);
            slow <= next_state == RUN || (slow && next_state != OFF);
            slow_update <= next_state == RUN && woken >= 9'(RECOVER_WORDS - 1);
        end
    end

endmodule
