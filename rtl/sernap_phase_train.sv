`timescale 1ns / 1ps

module sernap_phase_train #(
    parameter int OFFSET_LOW = -16,
    parameter int OFFSET_HIGH = 15,
    parameter int PASSES = 6,
    parameter int SETTLE_WORDS = 512,
    parameter int FINAL_SETTLE_WORDS = 256,
    parameter int FLUSH_WORDS = 8,
    parameter int COUNT_WORDS = 16,
    parameter int ESTIMATE_WORDS = 2048,
    parameter int TRACK_WORDS = 256,
    parameter int REACH_LIMIT = 15,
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
    output logic signed [1:0] nudge,
    output logic              estimate,
    output logic              override,
    output logic [6:0]        override_level,
    output logic signed [4:0] offset,
    output logic [6:0]        margin,
    output logic              phase_fail
);

    typedef enum logic [2:0] {
        IDLE,
        ESTIMATE,
        SETTLE,
        FLUSH,
        COUNT,
        STEP,
        RETURN,
        FINAL
    } step_t;

    step_t step;
    logic [8:0] words;
    logic [11:0] estimate_words;
    logic contour;
    logic late_side;
    logic first_late;
    logic [2:0] pass;
    logic slipping;
    logic seen;
    logic signed [11:0] late_sum;
    logic signed [11:0] late_total;
    logic [7:0] low;
    logic [7:0] high;
    logic [7:0] probe;
    logic [6:0] opening;
    logic [4:0] reach;
    logic [4:0] early_reach;
    logic [4:0] late_reach;
    logic early_open;
    logic late_open;
    logic early_still;
    logic late_still;
    logic signed [5:0] position;
    logic signed [5:0] target;

    logic signed [6:0] lowest;
    logic signed [6:0] highest;
    logic signed [6:0] candidate;
    logic signed [5:0] asymmetry_now;
    logic [5:0] distance;
    logic signed [5:0] asymmetry;
    logic [5:0] distance_held;
    logic better;
    logic narrow_high;
    logic narrow_low;
    logic top_reached;
    logic bottom_reached;
    logic signed [4:0] offset_up;
    logic signed [4:0] offset_down;
    logic have_best;
    logic [5:0] best_distance;
    logic signed [4:0] best_offset;
    logic [6:0] best_opening;
    logic feasible;
    logic closes;

    assign estimate = step == ESTIMATE;
    assign freeze = step == FLUSH || step == COUNT || step == STEP || step == RETURN;
    assign track = step == SETTLE && words >= 9'(512 - TRACK_WORDS);
    assign override = freeze;

    // the contour is taken at three quarters of the opening, where it spans the few codes around
    // the lock and the interpolator's uneven steps bias its middle least; it is rounded to the
    // nearest code, because a 60 mV eye opens only about 7 codes
    assign override_level = contour ? 7'((9'(opening) * 9'd3 + 9'd2) >> 2) : probe[6:0];

    assign candidate = (lowest + highest) >>> 1;

    always_comb begin
        feasible = !seen && below == 5'd0;
        late_total = late_sum + 12'(late);
        closes = !feasible || reach == 5'(REACH_LIMIT);
        late_still = late_open && !(late_side && closes);
        early_still = early_open && !(!late_side && closes);

        // a lock that sits early in the contour has more room on its late side, so n must rise
        asymmetry_now = 6'(late_reach) - 6'(early_reach);
        if (slipping)
            asymmetry_now = offset < 0 ? 6'sd31 : -6'sd31;
        distance = asymmetry_now < 0 ? 6'(-asymmetry_now) : 6'(asymmetry_now);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            words <= '0;
            estimate_words <= '0;
            contour <= 1'b0;
            late_side <= 1'b0;
            first_late <= 1'b0;
            pass <= '0;
            slipping <= 1'b0;
            seen <= 1'b0;
            target <= '0;
            probe <= '0;
            asymmetry <= '0;
            distance_held <= '0;
            better <= 1'b0;
            narrow_high <= 1'b0;
            narrow_low <= 1'b0;
            top_reached <= 1'b0;
            bottom_reached <= 1'b0;
            offset_up <= '0;
            offset_down <= '0;
            late_sum <= '0;
            low <= '0;
            high <= '0;
            opening <= '0;
            reach <= '0;
            early_reach <= '0;
            late_reach <= '0;
            early_open <= 1'b0;
            late_open <= 1'b0;
            position <= '0;
            lowest <= '0;
            highest <= '0;
            have_best <= 1'b0;
            best_distance <= '0;
            best_offset <= '0;
            best_opening <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            centre <= 1'b0;
            nudge <= '0;
            offset <= '0;
            margin <= '0;
            phase_fail <= 1'b0;
        end else begin
            done <= 1'b0;
            centre <= 1'b0;
            nudge <= '0;
            words <= words + 9'd1;

            // comparisons of the bisections, registered a word or more before they are used
            probe <= (low + high) >> 1;
            narrow_high <= high - probe <= 8'd1;
            narrow_low <= probe - low <= 8'd1;
            target <= late_side ? 6'(reach) : -6'(reach);
            asymmetry <= asymmetry_now;
            distance_held <= distance;
            better <= !have_best || distance_held <= best_distance;
            top_reached <= 7'(offset) + 7'sd1 > highest;
            bottom_reached <= 7'(offset) - 7'sd1 < lowest;
            offset_up <= 5'((7'(offset) + 7'sd1 + highest) >>> 1);
            offset_down <= 5'((lowest + 7'(offset) - 7'sd1) >>> 1);
            case (step)
                IDLE: begin
                    if (start) begin
                        lowest <= 7'(OFFSET_LOW);
                        highest <= 7'(OFFSET_HIGH);
                        offset <= 5'((OFFSET_LOW + OFFSET_HIGH) >>> 1);
                        pass <= '0;
                        first_late <= 1'b0;
                        have_best <= 1'b0;
                        busy <= 1'b1;
                        phase_fail <= 1'b0;
                        estimate_words <= '0;
                        step <= ESTIMATE;
                    end
                end

                // the loop holds its acquired lock while the frequency residual is measured
                ESTIMATE: begin
                    estimate_words <= estimate_words + 12'd1;
                    if (estimate_words == 12'(ESTIMATE_WORDS - 1)) begin
                        words <= 9'(512 - SETTLE_WORDS);
                        step <= SETTLE;
                    end
                end

                // loop and level settle at this offset; a loop that still slips at the end, because
                // the balance point is out of its reach, steers n back toward zero
                SETTLE: begin
                    late_sum <= words >= 9'd480 ? late_total : 12'sd0;
                    if (words == 9'd511) begin
                        slipping <= late_total > 12'(SLIP_VOTES) || late_total < -12'(SLIP_VOTES);
                        contour <= 1'b0;
                        low <= '0;
                        high <= {1'b0, level} + 8'd1;
                        centre <= 1'b1;
                        words <= 9'(512 - FLUSH_WORDS);
                        step <= FLUSH;
                    end
                end

                FLUSH: begin
                    if (words == 9'd511) begin
                        seen <= 1'b0;
                        words <= 9'(512 - COUNT_WORDS);
                        step <= COUNT;
                    end
                end

                // one probe: any d = 1 sample under the taps fails it
                COUNT: begin
                    seen <= seen || below != 5'd0;
                    if (words == 9'd511) begin
                        words <= 9'(512 - FLUSH_WORDS);
                        step <= FLUSH;
                        if (!contour) begin
                            // bisection for the vertical opening at the lock
                            if (feasible)
                                low <= probe;
                            else
                                high <= probe;
                            if (slipping) begin
                                opening <= '0;
                                position <= '0;
                                words <= '0;
                                step <= RETURN;
                            end else if (feasible ? narrow_high : narrow_low) begin
                                opening <= feasible ? probe[6:0] : low[6:0];
                                contour <= 1'b1;
                                late_side <= first_late;
                                early_open <= 1'b1;
                                late_open <= 1'b1;
                                position <= '0;
                                reach <= 5'd1;
                                words <= '0;
                                step <= STEP;
                            end
                        end else begin
                            // the sides are probed in turn, one code further out each round,
                            // so a drift of the lock moves both edges alike
                            if (late_side && closes)
                                late_reach <= reach;
                            if (!late_side && closes)
                                early_reach <= reach;
                            late_open <= late_still;
                            early_open <= early_still;
                            words <= '0;
                            if (late_side == first_late && (late_side ? early_still : late_still)) begin
                                late_side <= !late_side;
                                step <= STEP;
                            end else if (late_still || early_still) begin
                                late_side <= first_late ? late_still : !early_still;
                                reach <= reach + 5'd1;
                                step <= STEP;
                            end else begin
                                step <= RETURN;
                            end
                        end
                    end
                end

                // walk one code a word to the probe, then flush before it; the first word waits
                // for the registered target
                STEP: begin
                    if (words == 9'd0) begin
                    end else if (position != target) begin
                        nudge <= position < target ? 2'sd1 : -2'sd1;
                        position <= position < target ? position + 6'sd1 : position - 6'sd1;
                    end else begin
                        words <= 9'(512 - FLUSH_WORDS);
                        step <= FLUSH;
                    end
                end

                // back to the lock one code a word, then the next offset once the registered
                // comparisons have caught up
                RETURN: begin
                    if (position != 6'sd0) begin
                        nudge <= position < 0 ? 2'sd1 : -2'sd1;
                        position <= position < 0 ? position + 6'sd1 : position - 6'sd1;
                        words <= '0;
                    end else if (words >= 9'd3) begin
                        pass <= pass + 3'd1;
                        first_late <= !first_late;
                        if (better) begin
                            have_best <= 1'b1;
                            best_distance <= distance_held;
                            best_offset <= offset;
                            best_opening <= opening;
                        end

                        // bisection of n on the sign of the asymmetry
                        if (asymmetry == 6'sd0 || pass == 3'(PASSES - 1)
                            || (asymmetry > 0 ? top_reached : bottom_reached)) begin
                            words <= 9'(512 - FINAL_SETTLE_WORDS);
                            step <= FINAL;
                        end else begin
                            if (asymmetry > 0) begin
                                lowest <= 7'(offset) + 7'sd1;
                                offset <= offset_up;
                            end else begin
                                highest <= 7'(offset) - 7'sd1;
                                offset <= offset_down;
                            end
                            words <= 9'(512 - SETTLE_WORDS);
                            step <= SETTLE;
                        end
                    end
                end

                // the offset of the smallest asymmetry, settled
                FINAL: begin
                    if (words == 9'(512 - FINAL_SETTLE_WORDS) + 9'd1)
                        offset <= best_offset;
                    if (words == 9'd511) begin
                        margin <= best_opening;
                        phase_fail <= best_opening < 7'(MARGIN_MIN);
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
