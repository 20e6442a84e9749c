`timescale 1ns / 1ps

module sernap_level #(
    parameter int FRACTION = 5,
    parameter int END_WORDS = 64,
    parameter int DITHER_SCALE = 3,
    parameter int DITHER_SHIFT = 8
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              adapt,
    input  logic signed [5:0] level_error,
    input  logic              load,
    input  logic [6:0]        load_value,
    input  logic signed [4:0] offset,
    input  logic              override,
    input  logic [6:0]        override_level,
    input  logic              zero,
    input  logic              clear,
    output logic [6:0]        level,
    output logic [6:0]        level_e,
    output logic [6:0]        level_o,
    output logic              changed,
    output logic              at_end
);

    localparam int WIDTH = FRACTION + 7;
    localparam logic [WIDTH-1:0] TOP = '1;

    logic [WIDTH-1:0] accumulator;
    logic signed [WIDTH+1:0] sum;
    logic [WIDTH-1:0] accumulator_next;
    logic pushed_out;
    logic pushed_in;
    logic [6:0] end_count;

    logic signed [12:0] product;
    logic signed [8:0] delta;
    logic [6:0] sweep;
    logic [6:0] level_e_next;
    logic [6:0] level_o_next;
    logic signed [6:0] ramp;
    logic signed [15:0] dither_product;
    logic signed [8:0] dither;
    logic signed [9:0] even_level;
    logic signed [9:0] odd_level;

    assign level = accumulator[WIDTH-1:FRACTION];

    // sign-sign lms, saturating at both end codes
    always_comb begin
        sum = $signed({2'b00, accumulator}) + (WIDTH + 2)'(level_error);
        if (sum < 0)
            accumulator_next = '0;
        else if (sum > $signed({2'b00, TOP}))
            accumulator_next = TOP;
        else
            accumulator_next = sum[WIDTH-1:0];

        pushed_out = (level == 7'd127 && level_error > 0) || (level == 7'd0 && level_error < 0);
        pushed_in = (level == 7'd127 && level_error < 0) || (level == 7'd0 && level_error > 0)
            || (level != 7'd127 && level != 7'd0);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
        end else if (load) begin
            accumulator <= {load_value, {FRACTION{1'b0}}};
        end else if (adapt) begin
            accumulator <= accumulator_next;
        end
    end

    // end flag after END_WORDS words of pushing against an end code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            end_count <= '0;
            at_end <= 1'b0;
        end else if (clear) begin
            end_count <= '0;
            at_end <= 1'b0;
        end else if (adapt) begin
            if (pushed_in)
                end_count <= '0;
            else if (pushed_out && end_count != 7'd127)
                end_count <= end_count + 7'd1;
            if (end_count >= 7'(END_WORDS))
                at_end <= 1'b1;
        end
    end

    // common dither of both taps, a triangle of 128 words in steps of two words
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sweep <= '0;
        else
            sweep <= sweep + 7'd1;
    end

    // taps at L + delta + dither and L - delta + dither, delta = n L / 64 rounded
    // the dither spans +-0.36 L. Samples of one vote pattern that split around their tap, as they do
    // with a large h2, give sign votes without slope until the tap sweeps across the split. Being
    // common to both taps, the dither moves the even and odd votes in opposite directions and leaves
    // the balance point alone.
    always_comb begin
        product = $signed({1'b0, level}) * offset;
        delta = 9'((product + 13'sd32) >>> 6);
        ramp = 7'($signed({1'b0, sweep[5:1], 1'b0})) - 7'sd31;
        if (sweep[6])
            ramp = -ramp;
        dither_product = 16'($signed({1'b0, level})) * 16'(ramp) * 16'(DITHER_SCALE);
        dither = 9'((dither_product + (16'sd1 <<< (DITHER_SHIFT - 1))) >>> DITHER_SHIFT);
        even_level = 10'($signed({1'b0, level})) + 10'(delta) + 10'(dither);
        odd_level = 10'($signed({1'b0, level})) - 10'(delta) + 10'(dither);
    end

    function automatic logic [6:0] clamp(input logic signed [9:0] value);
        if (value < 0)
            return 7'd0;
        else if (value > 10'sd127)
            return 7'd127;
        else
            return value[6:0];
    endfunction

    // a tap change spoils the error decisions of the next word, so in tracking the taps move only
    // on every second word, the dither step and the lms result together
    always_comb begin
        level_e_next = level_e;
        level_o_next = level_o;
        if (zero) begin
            level_e_next = '0;
            level_o_next = '0;
        end else if (override) begin
            level_e_next = override_level;
            level_o_next = override_level;
        end else if (sweep[0]) begin
            level_e_next = clamp(even_level);
            level_o_next = clamp(odd_level);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_e <= '0;
            level_o <= '0;
            changed <= 1'b0;
        end else begin
            level_e <= level_e_next;
            level_o <= level_o_next;
            changed <= level_e_next != level_e || level_o_next != level_o;
        end
    end

endmodule
