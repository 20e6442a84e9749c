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

    logic signed [8:0] delta;
    logic [6:0] level_product;
    logic [4:0] ramp_magnitude;
    logic ramp_negative;
    logic [4:0] offset_magnitude;
    logic offset_negative;
    logic [11:0] delta_product;
    logic [9:0] dither_low;
    logic [8:0] dither_high;
    logic [9:0] delta_low;
    logic [8:0] delta_high;
    logic dither_sign;
    logic delta_sign;
    logic dither_negative;
    logic delta_negative;
    logic [13:0] dither_rounded;
    logic [11:0] delta_rounded;
    logic dither_last;
    logic delta_last;
    logic [6:0] even_clamped;
    logic [6:0] odd_clamped;
    logic [6:0] sweep;
    logic [6:0] level_e_next;
    logic [6:0] level_o_next;
    logic [11:0] dither_product;
    logic signed [8:0] dither;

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

    function automatic logic [6:0] clamp(input logic signed [9:0] value);
        if (value < 0)
            return 7'd0;
        else if (value > 10'sd127)
            return 7'd127;
        else
            return value[6:0];
    endfunction

    // common dither of both taps, a triangle of 128 words in steps of two words; the ramp is taken
    // from a count LEAD_WORDS ahead of the sweep, the words that the products and the sum take to
    // reach the taps
    localparam int LEAD_WORDS = 6;
    logic [6:0] sweep_lead;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sweep <= '0;
            sweep_lead <= 7'(LEAD_WORDS);
        end else begin
            sweep <= sweep + 7'd1;
            sweep_lead <= sweep_lead + 7'd1;
        end
    end

    // taps at L + delta + dither and L - delta + dither, delta = n L / 64 rounded
    // the dither spans +-0.36 L. Samples of one vote pattern that split around their tap, as they do
    // with a large h2, give sign votes without slope until the tap sweeps across the split. Being
    // common to both taps, the dither moves the even and odd votes in opposite directions and leaves
    // the balance point alone.
    // Both products are formed on magnitudes in five registered steps (magnitude, two partial
    // products, their sum, scaled and rounded, signed), rounding half up as a signed product would: a negative x rounds to
    // -floor((|x| + half - 1) / 2^shift).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_product <= '0;
            ramp_magnitude <= '0;
            ramp_negative <= 1'b0;
            offset_magnitude <= '0;
            offset_negative <= 1'b0;
            dither_low <= '0;
            dither_high <= '0;
            delta_low <= '0;
            delta_high <= '0;
            dither_product <= '0;
            delta_product <= '0;
            dither_sign <= 1'b0;
            delta_sign <= 1'b0;
            dither_negative <= 1'b0;
            delta_negative <= 1'b0;
            dither_rounded <= '0;
            delta_rounded <= '0;
            dither_last <= 1'b0;
            delta_last <= 1'b0;
            dither <= '0;
            delta <= '0;
        end else begin
            level_product <= level;
            ramp_magnitude <= sweep_lead[5] ? {sweep_lead[4:1], 1'b1} : {~sweep_lead[4:1], 1'b1};
            ramp_negative <= !(sweep_lead[6] ^ sweep_lead[5]);
            offset_magnitude <= offset < 0 ? 5'(-offset) : 5'(offset);
            offset_negative <= offset < 0;

            dither_low <= 10'(level_product) * 10'(ramp_magnitude[2:0]);
            dither_high <= 9'(level_product) * 9'(ramp_magnitude[4:3]);
            delta_low <= 10'(level_product) * 10'(offset_magnitude[2:0]);
            delta_high <= 9'(level_product) * 9'(offset_magnitude[4:3]);
            dither_sign <= ramp_negative;
            delta_sign <= offset_negative;

            dither_product <= 12'(dither_low) + (12'(dither_high) << 3);
            delta_product <= 12'(delta_low) + (12'(delta_high) << 3);
            dither_negative <= dither_sign;
            delta_negative <= delta_sign;

            dither_rounded <= 14'(dither_product) * 14'(DITHER_SCALE)
                            + (dither_negative ? 14'((1 << (DITHER_SHIFT - 1)) - 1) : 14'(1 << (DITHER_SHIFT - 1)));
            delta_rounded <= 12'(delta_product) + (delta_negative ? 12'd31 : 12'd32);
            dither_last <= dither_negative;
            delta_last <= delta_negative;

            dither <= dither_last ? -9'(dither_rounded >> DITHER_SHIFT) : 9'(dither_rounded >> DITHER_SHIFT);
            delta <= delta_last ? -9'(delta_rounded >> 6) : 9'(delta_rounded >> 6);
        end
    end

    // sums, clamped, a word ahead of the load
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            even_clamped <= '0;
            odd_clamped <= '0;
        end else begin
            even_clamped <= clamp(10'($signed({1'b0, level})) + 10'(delta) + 10'(dither));
            odd_clamped <= clamp(10'($signed({1'b0, level})) - 10'(delta) + 10'(dither));
        end
    end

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
            level_e_next = even_clamped;
            level_o_next = odd_clamped;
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
