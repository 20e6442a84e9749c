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
    localparam logic signed [WIDE-1:0] STEP_LIMIT = (WIDE'(1) <<< FRACTION) - 1;

    logic [WIDTH-1:0] phase;
    logic signed [WIDE-1:0] late_wide;
    logic signed [WIDE-1:0] proportional;
    logic signed [WIDE-1:0] integral_step;
    logic signed [WIDE-1:0] integrator_wide;
    logic signed [WIDE-1:0] integrator_sum;
    logic signed [WIDE-1:0] step_raw;
    logic signed [WIDE-1:0] step;
    logic signed [15:0] integrator_next;
    logic [3:0] proportional_shift;
    logic [4:0] distance;
    logic [4:0] walked;
    logic [WIDTH-1:0] stepped;

    logic signed [WIDE-1:0] dither;
    logic signed [WIDE+TRACK_SHIFT:0] dither_sum;
    logic signed [WIDE-1:0] correction;
    logic signed [WIDE-1:0] drift;
    logic signed [WIDE-1:0] owed;
    logic signed [WIDE-1:0] nudge_step;
    logic signed [WIDE+ESTIMATE_SHIFT:0] residual;
    logic estimating;
    logic training;
    logic trained;
    logic signed [WIDE-1:0] held_sum;
    logic signed [15:0] held_next;

    logic [5:0] average_count;
    logic signed [21:0] average_sum;
    logic signed [15:0] block_average;
    logic signed [15+SLOW_SHIFT:0] slow_sum;

    assign code = phase[WIDTH-1:FRACTION];

    // late votes move the code down; increments are in accumulator LSB
    always_comb begin
        late_wide = WIDE'(late);
        proportional_shift = boost && kp != 4'd0 ? kp - 4'd1 : kp;
        proportional = -((late_wide <<< FRACTION) >>> proportional_shift);
        integral_step = -((late_wide <<< 10) >>> ki);
        integrator_wide = WIDE'(integrator);

        // the integrator stops at about 305 ppm, so a loop that slips for a while cannot wind
        // it up to a rate from which the proportional term never pulls it back
        integrator_sum = integrator_wide + integral_step;
        if (integrator_sum > WIDE'(FREQUENCY_LIMIT))
            integrator_next = 16'(FREQUENCY_LIMIT);
        else if (integrator_sum < -WIDE'(FREQUENCY_LIMIT))
            integrator_next = -16'(FREQUENCY_LIMIT);
        else
            integrator_next = integrator_sum[15:0];

        // at most one code step per word; a hold advances by the averaged frequency (plus the
        // training's drift), and without integration the averaged frequency stands in for the
        // integrator. A hold that starts after a tracked window first moves the phase from where
        // the proportional dither left it to the mean of the window.
        correction = WIDE'(dither_sum >>> TRACK_SHIFT) - dither;
        nudge_step = nudge > 0 ? WIDE'(1) <<< FRACTION : nudge < 0 ? -(WIDE'(1) <<< FRACTION) : '0;
        if (hold)
            step_raw = WIDE'(frequency) + drift + owed + (centre ? correction : '0) + nudge_step;
        else if (!integrate)
            step_raw = WIDE'(frequency) + drift + proportional;
        else
            step_raw = integrator_wide + proportional;

        // a training nudge moves the code by exactly one and keeps the fraction; the advance
        // that it skips, and any that the limit cuts, is owed to the next words of the hold
        if (hold && nudge != 2'sd0)
            step = nudge_step;
        else if (step_raw > STEP_LIMIT)
            step = STEP_LIMIT;
        else if (step_raw < -STEP_LIMIT)
            step = -STEP_LIMIT;
        else
            step = step_raw;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            owed <= '0;
        else if (!hold || !run)
            owed <= '0;
        else
            owed <= step_raw - step;
    end

    // proportional dither over a tracked window of 2^TRACK_SHIFT words
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dither <= '0;
            dither_sum <= '0;
        end else if (!track) begin
            dither <= '0;
            dither_sum <= '0;
        end else if (run && !hold) begin
            dither <= dither + step - WIDE'(frequency) - drift;
            dither_sum <= dither_sum + (WIDE + TRACK_SHIFT + 1)'(dither + step - WIDE'(frequency) - drift);
        end
    end

    // as training ends the integrator takes the frequency that held the lock in training
    assign trained = training && !train;
    assign held_sum = WIDE'(frequency) + drift;
    assign held_next = held_sum > WIDE'(FREQUENCY_LIMIT) ? 16'(FREQUENCY_LIMIT)
                     : held_sum < -WIDE'(FREQUENCY_LIMIT) ? -16'(FREQUENCY_LIMIT) : held_sum[15:0];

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
            if (estimate && run && !hold)
                residual <= residual + (WIDE + ESTIMATE_SHIFT + 1)'(step - WIDE'(frequency));
            if (estimating && !estimate)
                drift <= WIDE'(residual >>> ESTIMATE_SHIFT);
        end
    end

    // host target, one step per word; half a turn goes up
    always_comb begin
        distance = target - code;
        if (distance == 5'd0)
            walked = code;
        else if (distance <= 5'd16)
            walked = code + 5'd1;
        else
            walked = code - 5'd1;
    end

    // the code after this edge, so that a host walk starts from the code the loop has just reached
    assign stepped = phase + step[WIDTH-1:0];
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
                integrator <= held_next;
            else if (integrate && !hold)
                integrator <= integrator_next;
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
    // both of which a 64-word average keeps.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            slow_sum <= '0;
        else if (!slow)
            slow_sum <= (16 + SLOW_SHIFT)'(block_average) <<< SLOW_SHIFT;
        else if (slow_update && integrate && !hold)
            slow_sum <= slow_sum + (16 + SLOW_SHIFT)'(integrator) - (slow_sum >>> SLOW_SHIFT);
    end

    assign frequency = slow ? 16'(slow_sum >>> SLOW_SHIFT) : block_average;

endmodule
