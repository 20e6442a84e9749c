`timescale 1ns / 1ps

module sernap_cdr_loop #(
    parameter int FRACTION = 16,
    parameter int FREQUENCY_LIMIT = 5120,
    parameter int SLOW_SHIFT = 11,
    parameter int TRACK_SHIFT = 8,
    parameter int ESTIMATE_SHIFT = 11
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               restart,
    input  logic               hold,
    input  logic               integrate,
    input  logic               train,
    input  logic               estimate,
    input  logic               track,
    input  logic               centre,
    input  logic signed [1:0]  nudge,
    input  logic               boost,
    input  logic               recall,
    input  logic               slow,
    input  logic               slow_update,
    input  logic signed [5:0]  late,
    input  logic signed [5:0]  early,
    input  logic signed [7:0]  early_triple,
    input  logic [3:0]         kp,
    input  logic [3:0]         ki,
    input  logic               force_code,
    input  logic [4:0]         target,
    output logic [4:0]         code,
    output logic [4:0]         next_code,
    output logic signed [15:0] integrator,
    output logic signed [15:0] frequency
);

    localparam int WIDTH = FRACTION + 5;
    localparam int WIDE = WIDTH + 8;
    localparam int ONE = 1 << FRACTION;

    // the rate term (frequency plus drift) stays within twice the frequency limit, so a proportional
    // step or a hold payment saturated to the rest of one code keeps the step within one code
    localparam int RATE_LIMIT = 2 * FREQUENCY_LIMIT;
    localparam int STEP_LIMIT = ONE - 1 - RATE_LIMIT;

    // the integrator's limit is compared on the bits of its sum, which this value keeps
    if (FREQUENCY_LIMIT != 5120)
        $error("FREQUENCY_LIMIT must be 5120");

    logic [WIDTH-1:0] phase;
    logic [WIDTH-1:0] stepped;
    logic [4:0] distance;
    logic [4:0] walked;

    // third word: registered terms of the step
    logic signed [8:0] votes_scaled;
    logic signed [WIDE-1:0] proportional_shifted;
    logic signed [WIDE-1:0] proportional;
    logic signed [17:0] integral_step;
    logic signed [17:0] rate;
    logic signed [15:0] held;
    logic signed [WIDE-1:0] correction;
    logic centre_late;

    // fourth word: phase plus integral plus proportional step
    logic voted;
    logic signed [WIDE-1:0] addend_rate;
    logic signed [WIDE-1:0] addend_step;
    logic signed [WIDE-1:0] nudge_step;
    logic signed [WIDE-1:0] owed;
    logic signed [WIDE-1:0] owed_rest;
    logic signed [WIDE-1:0] pay_next;

    logic signed [15:0] integrator_sum;
    logic above_limit;
    logic below_limit;
    logic signed [WIDE-1:0] dither;
    logic signed [WIDE-1:0] sampled;
    logic sampled_valid;
    logic signed [WIDE+TRACK_SHIFT:0] dither_sum;
    logic signed [15:0] drift;
    logic signed [WIDE+ESTIMATE_SHIFT:0] residual;
    logic signed [WIDE:0] residual_mean;
    logic estimating;
    logic training;
    logic trained;

    logic [5:0] average_count;
    logic signed [21:0] average_sum;
    logic signed [15:0] block_average;
    logic signed [15+SLOW_SHIFT:0] slow_sum;
    logic signed [15+SLOW_SHIFT:0] slow_step;

    assign code = phase[WIDTH-1:FRACTION];

    // late votes move the code down; a raised gain is 1.5 times the run gain
    always_comb begin
        votes_scaled = boost ? 9'(early_triple) : 9'(early) <<< 1;
        proportional_shifted = (WIDE'(votes_scaled) <<< (FRACTION - 1)) >>> kp;
        if (proportional_shifted > WIDE'(STEP_LIMIT))
            proportional = WIDE'(STEP_LIMIT);
        else if (proportional_shifted < -WIDE'(STEP_LIMIT))
            proportional = -WIDE'(STEP_LIMIT);
        else
            proportional = proportional_shifted;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral_step <= '0;
            rate <= '0;
            held <= '0;
            correction <= '0;
            centre_late <= 1'b0;
        end else begin
            integral_step <= -((18'(late) <<< 10) >>> ki);
            rate <= 18'(frequency) + 18'(drift);
            held <= rate > 18'(FREQUENCY_LIMIT) ? 16'(FREQUENCY_LIMIT)
                  : rate < -18'(FREQUENCY_LIMIT) ? -16'(FREQUENCY_LIMIT) : rate[15:0];
            correction <= WIDE'(dither_sum >>> TRACK_SHIFT) - dither;
            centre_late <= centre && hold;
        end
    end

    // what a hold owes is paid in parts of at most STEP_LIMIT a word: a training nudge moves the
    // code by exactly one and skips the advance of its word, a limited part leaves the rest, and
    // the centring move of a tracked window is owed from the word after the hold starts, when
    // nothing else is owed yet
    assign nudge_step = nudge > 0 ? WIDE'(ONE) : nudge < 0 ? -WIDE'(ONE) : '0;

    always_comb begin
        if (owed > WIDE'(STEP_LIMIT)) begin
            pay_next = WIDE'(STEP_LIMIT);
            owed_rest = owed - WIDE'(STEP_LIMIT);
        end else if (owed < -WIDE'(STEP_LIMIT)) begin
            pay_next = -WIDE'(STEP_LIMIT);
            owed_rest = owed + WIDE'(STEP_LIMIT);
        end else begin
            pay_next = owed;
            owed_rest = '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            owed <= '0;
        else if (!hold || !run)
            owed <= '0;
        else if (nudge != 2'sd0)
            owed <= owed + WIDE'(rate);
        else if (centre_late)
            owed <= correction;
        else
            owed <= owed_rest;
    end

    // the addends of the phase, registered: the rate (integrator, or frequency plus drift) and the
    // step (proportional, a payment of a hold, or a nudge)
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            addend_rate <= '0;
            addend_step <= '0;
            voted <= 1'b0;
        end else if (hold && nudge != 2'sd0) begin
            addend_rate <= '0;
            addend_step <= nudge_step;
            voted <= 1'b0;
        end else if (hold) begin
            addend_rate <= WIDE'(rate);
            addend_step <= pay_next;
            voted <= 1'b0;
        end else begin
            addend_rate <= integrate ? WIDE'(integrator) : WIDE'(rate);
            addend_step <= proportional;
            voted <= run;
        end
    end

    // one carry-save row and one carry-propagate add
    logic [WIDTH-1:0] save_sum;
    logic [WIDTH-1:0] save_carry;

    assign save_sum = phase ^ addend_rate[WIDTH-1:0] ^ addend_step[WIDTH-1:0];
    assign save_carry = (phase & addend_rate[WIDTH-1:0]) | (phase & addend_step[WIDTH-1:0])
                      | (addend_rate[WIDTH-1:0] & addend_step[WIDTH-1:0]);
    assign stepped = save_sum + {save_carry[WIDTH-2:0], 1'b0};

    // the integrator stops at about 305 ppm, so a loop that slips for a while cannot wind it up to a
    // rate from which the proportional term never pulls it back
    // the limit of 5120 LSB is 5 * 2^10, so the sum is compared on its sign and its bits from 10 up
    // only; a sum that equals a limit is clamped to itself
    assign integrator_sum = 16'(integrator) + 16'(integral_step);
    assign above_limit = !integrator_sum[15] && (integrator_sum[14] || integrator_sum[13]
                         || (integrator_sum[12] && (integrator_sum[11] || integrator_sum[10])));
    assign below_limit = integrator_sum[15] && !(integrator_sum[14] && integrator_sum[13]
                         && (integrator_sum[12] || (integrator_sum[11] && integrator_sum[10])));

    // proportional dither over a tracked window of 2^TRACK_SHIFT words
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dither <= '0;
            dither_sum <= '0;
        end else if (!track) begin
            dither <= '0;
            dither_sum <= '0;
        end else begin
            if (voted)
                dither <= dither + addend_step;
            if (sampled_valid)
                dither_sum <= dither_sum + (WIDE + TRACK_SHIFT + 1)'(sampled);
        end
    end

    // the window is averaged over the middles of the codes in use rather than over the accumulator,
    // because a lock that hovers at a code boundary spends most words in one code while the
    // accumulator's mean sits on the boundary. Each word's middle is registered before the sum,
    // so the window's last word is left out of the mean, which moves it by 1/256 of the lock's
    // wander.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= '0;
            sampled_valid <= 1'b0;
        end else begin
            sampled <= dither + WIDE'(ONE / 2) - WIDE'({1'b0, phase[FRACTION-1:0]});
            sampled_valid <= voted && track;
        end
    end

    // as training ends the integrator takes the frequency that held the lock in training
    assign trained = training && !train;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            training <= 1'b0;
        else
            training <= train;
    end

    // in training the 64-word average can lie 90 ppm off, and without the integrator the lock then
    // leans off its balance point. The mean proportional step over the first 2^ESTIMATE_SHIFT
    // words of training, which is what the loop added to hold its lock, is added to the frequency
    // for the rest of training; a shorter window is spoiled by the wander of the lock.
    assign residual_mean = (WIDE + 1)'(residual >>> ESTIMATE_SHIFT);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residual <= '0;
            estimating <= 1'b0;
            drift <= '0;
        end else if (!train) begin
            residual <= '0;
            estimating <= 1'b0;
            drift <= '0;
        end else begin
            estimating <= estimate;
            if (estimate && voted)
                residual <= residual + (WIDE + ESTIMATE_SHIFT + 1)'(addend_step);
            if (estimating && !estimate)
                drift <= residual_mean > (WIDE + 1)'(FREQUENCY_LIMIT) ? 16'(FREQUENCY_LIMIT)
                       : residual_mean < -(WIDE + 1)'(FREQUENCY_LIMIT) ? -16'(FREQUENCY_LIMIT)
                       : residual_mean[15:0];
        end
    end

    // host target, one step per word; half a turn goes up
    always_comb begin
        distance = target - code;
        if (distance == 5'd0)
            walked = code;
        else if (!distance[4] || distance == 5'd16)
            walked = code + 5'd1;
        else
            walked = code - 5'd1;
    end

    // the code after this edge, so that a host walk starts from the code the loop has just reached
    assign next_code = force_code ? walked : run ? stepped[WIDTH-1:FRACTION] : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            integrator <= '0;
        end else if (force_code) begin
            phase <= {walked, {FRACTION{1'b0}}};
        end else if (run) begin
            phase <= stepped;
            if (restart)
                integrator <= '0;
            else if (recall)
                integrator <= frequency;
            else if (trained)
                integrator <= held;
            else if (integrate && !hold)
                integrator <= above_limit ? 16'(FREQUENCY_LIMIT) : below_limit ? -16'(FREQUENCY_LIMIT)
                            : integrator_sum[15:0];
        end else if (restart) begin
            integrator <= '0;
        end
    end

    // integrator averaged over 64 words while it integrates
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            average_count <= '0;
            average_sum <= '0;
            block_average <= '0;
        end else if (integrate && !hold) begin
            average_count <= average_count + 6'd1;
            if (average_count == 6'd63) begin
                block_average <= 16'((average_sum + 22'(integrator)) >>> 6);
                average_sum <= '0;
            end else begin
                average_sum <= average_sum + 22'(integrator);
            end
        end
    end

    // held frequency: the 64-word average until run, then the integrator averaged with a time
    // constant of 2^SLOW_SHIFT words. At 200 ppm the integrator follows the interpolator's step
    // pattern around each turn of the code (625 words) and the slow wander of the lock point,
    // both of which a 64-word average keeps. The step of the average is registered a word ahead.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            slow_step <= '0;
        else
            slow_step <= (16 + SLOW_SHIFT)'(integrator) - (slow_sum >>> SLOW_SHIFT);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            slow_sum <= '0;
        else if (!slow)
            slow_sum <= (16 + SLOW_SHIFT)'(block_average) <<< SLOW_SHIFT;
        else if (slow_update && integrate && !hold)
            slow_sum <= slow_sum + slow_step;
    end

    // registered, so that the rate that adds it starts from a flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            frequency <= '0;
        else
            frequency <= slow ? 16'(slow_sum >>> SLOW_SHIFT) : block_average;
    end

endmodule
