`timescale 1ns / 1ps

module sernap_phase_train #(
    parameter int OFFSET_FIRST = -12,
    parameter int OFFSET_LAST = 12,
    parameter int CONTOUR_FIRST = -15,
    parameter int CONTOUR_LAST = 15,
    parameter int OFFSET_STEP = 2,
    parameter int FIRST_SETTLE_WORDS = 256,
    parameter int SETTLE_WORDS = 64,
    parameter int FINAL_SETTLE_WORDS = 256,
    parameter int FLUSH_WORDS = 8,
    parameter int COUNT_WORDS = 64,
    parameter int CONTOUR_SHIFT = 4,
    parameter int SLIP_VOTES = 24,
    parameter int MARGIN_MIN = 3
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [6:0]        level,
    input  logic [4:0]        below,
    input  logic signed [5:0] late,
    output logic              busy,
    output logic              done,
    output logic              freeze,
    output logic              track,
    output logic              centre,
    output logic              override,
    output logic [6:0]        override_level,
    output logic signed [4:0] offset,
    output logic [6:0]        margin,
    output logic              phase_fail
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        FLUSH,
        COUNT,
        FINAL
    } step_t;

    step_t step;
    logic contour;
    logic [8:0] words;
    logic [7:0] low;
    logic [7:0] high;
    logic [7:0] middle;
    logic [7:0] probe;
    logic [7:0] gap;
    logic bounded;
    logic galloping;
    logic seen;
    logic slipping;
    logic signed [11:0] late_sum;
    logic signed [11:0] late_total;
    logic feasible;
    logic finished;
    logic last_offset;
    logic [7:0] low_next;
    logic [7:0] high_next;

    logic have_best;
    logic in_best_run;
    logic [6:0] best;
    logic [6:0] threshold;
    logic signed [5:0] best_first;
    logic signed [5:0] best_last;

    logic have_run;
    logic in_run;
    logic signed [5:0] run_first;
    logic signed [5:0] wide_first;
    logic signed [5:0] wide_last;
    logic signed [5:0] chosen;

    assign freeze = step == FLUSH || step == COUNT;
    assign track = step == SETTLE && words >= 9'd480;
    assign override = freeze;
    assign override_level = probe[6:0];
    assign middle = (low + high) >> 1;

    // the first pass bisects for the margin at the first offset; at the others it probes the
    // best margin first and then gallops upward before bisecting, because most offsets only
    // need to show that they do not beat it and the rest beat it by a few codes
    always_comb begin
        galloping = 1'b0;
        if (contour) begin
            probe = {1'b0, threshold};
        end else if (have_best && low < {1'b0, best}) begin
            probe = {1'b0, best};
        end else if (have_best && !bounded && low + gap < high) begin
            probe = low + gap;
            galloping = 1'b1;
        end else begin
            probe = middle;
        end
        feasible = !slipping && !seen && below == 5'd0;
        low_next = feasible ? probe : low;
        high_next = feasible ? high : probe;
        finished = contour || slipping || high_next - low_next <= 8'd1
            || (have_best && high_next <= {1'b0, best});
        late_total = late_sum + 12'(late);
        last_offset = 6'(offset) + 6'(OFFSET_STEP) > (contour ? 6'(CONTOUR_LAST) : 6'(OFFSET_LAST));
        if (have_run)
            chosen = (wide_first + wide_last) >>> 1;
        else
            chosen = (best_first + best_last) >>> 1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            contour <= 1'b0;
            words <= '0;
            low <= '0;
            high <= '0;
            gap <= 8'd1;
            bounded <= 1'b0;
            seen <= 1'b0;
            slipping <= 1'b0;
            late_sum <= '0;
            have_best <= 1'b0;
            in_best_run <= 1'b0;
            best <= '0;
            threshold <= '0;
            best_first <= '0;
            best_last <= '0;
            have_run <= 1'b0;
            in_run <= 1'b0;
            run_first <= '0;
            wide_first <= '0;
            wide_last <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            centre <= 1'b0;
            offset <= '0;
            margin <= '0;
            phase_fail <= 1'b0;
        end else begin
            done <= 1'b0;
            centre <= 1'b0;
            words <= words + 9'd1;
            case (step)
                IDLE: begin
                    if (start) begin
                        step <= SETTLE;
                        contour <= 1'b0;
                        words <= 9'(512 - FIRST_SETTLE_WORDS);
                        offset <= 5'(OFFSET_FIRST);
                        have_best <= 1'b0;
                        in_best_run <= 1'b0;
                        have_run <= 1'b0;
                        in_run <= 1'b0;
                        busy <= 1'b1;
                        phase_fail <= 1'b0;
                    end
                end

                // loop and level settle at this offset
                // a loop that still slips at the end of the settle time, because the balance point
                // is out of its reach at this offset, counts as an infeasible offset
                SETTLE: begin
                    late_sum <= words >= 9'd480 ? late_total : 12'sd0;
                    if (words == 9'd511) begin
                        slipping <= late_total > 12'(SLIP_VOTES) || late_total < -12'(SLIP_VOTES);
                        gap <= 8'd1;
                        bounded <= 1'b0;
                        low <= '0;
                        high <= {1'b0, level} + 8'd1;
                        words <= 9'(512 - FLUSH_WORDS);
                        step <= FLUSH;
                        centre <= 1'b1;
                    end
                end

                FLUSH: begin
                    if (words == 9'd511) begin
                        words <= 9'(512 - COUNT_WORDS);
                        seen <= 1'b0;
                        step <= COUNT;
                    end
                end

                // one probe: any one sample under the level makes it infeasible
                COUNT: begin
                    seen <= seen || below != 5'd0;
                    if (words == 9'd511) begin
                        low <= low_next;
                        high <= high_next;
                        if (galloping && feasible)
                            gap <= gap << 1;
                        if (!feasible)
                            bounded <= 1'b1;
                        words <= 9'(512 - FLUSH_WORDS);
                        step <= FLUSH;
                        if (finished) begin
                            words <= 9'(512 - SETTLE_WORDS);
                            step <= SETTLE;
                            if (!last_offset)
                                offset <= offset + 5'(OFFSET_STEP);
                        end

                        // first pass: largest margin and the first run of offsets that share it
                        if (finished && !contour) begin
                            if (!have_best || low_next[6:0] > best) begin
                                best <= low_next[6:0];
                                best_first <= 6'(offset);
                                best_last <= 6'(offset);
                                have_best <= 1'b1;
                                in_best_run <= 1'b1;
                            end else if (low_next[6:0] == best && in_best_run) begin
                                best_last <= 6'(offset);
                            end else begin
                                in_best_run <= 1'b0;
                            end
                            if (last_offset) begin
                                contour <= 1'b1;
                                words <= 9'(512 - FIRST_SETTLE_WORDS);
                                offset <= 5'(CONTOUR_FIRST);
                                if (!have_best || low_next[6:0] > best)
                                    threshold <= low_next[6:0] - (low_next[6:0] >> CONTOUR_SHIFT);
                                else
                                    threshold <= best - (best >> CONTOUR_SHIFT);
                            end
                        end

                        // second pass: widest run of offsets whose margin reaches the threshold
                        if (contour) begin
                            if (feasible) begin
                                in_run <= 1'b1;
                                if (!in_run)
                                    run_first <= 6'(offset);
                                if (!have_run
                                    || (in_run ? 6'(offset) - run_first : 6'sd0) > wide_last - wide_first) begin
                                    have_run <= 1'b1;
                                    wide_first <= in_run ? run_first : 6'(offset);
                                    wide_last <= 6'(offset);
                                end
                            end else begin
                                in_run <= 1'b0;
                            end
                            if (last_offset) begin
                                step <= FINAL;
                                words <= 9'(512 - FINAL_SETTLE_WORDS);
                            end
                        end
                    end
                end

                // middle of the widest run, or of the first best run when no offset reached it
                FINAL: begin
                    if (words == 9'(512 - FINAL_SETTLE_WORDS))
                        offset <= chosen[4:0];
                    if (words == 9'd511) begin
                        margin <= best;
                        phase_fail <= best < 7'(MARGIN_MIN);
                        busy <= 1'b0;
                        done <= 1'b1;
                        step <= IDLE;
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
