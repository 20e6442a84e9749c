`timescale 1ns / 1ps

module sernap_prbs_check #(
    parameter int GOOD_WORDS = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic        sync,
    input  logic        count,
    input  logic        clear,
    output logic        synced,
    output logic [15:0] errors,
    output logic [15:0] words
);

    // x^7 + x^6 + 1, state bit 0 newest
    logic [6:0] state;
    logic [6:0] state_next;
    logic [15:0] expected;
    logic [15:0] mismatch;
    logic [4:0] error_bits;
    logic [2:0] group_errors [4];
    logic [2:0] errors_held [4];
    logic counting;
    logic [4:0] word_errors;
    logic word_counted;
    logic clean;
    logic [6:0] seed;
    logic [2:0] good;

    always_comb begin
        state_next = state;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            expected[bit_index] = state_next[6] ^ state_next[5];
            state_next = {state_next[5:0], expected[bit_index]};
        end
        mismatch = expected ^ data_word;
        clean = mismatch == 16'd0;
        for (int group = 0; group < 4; group++)
            group_errors[group] = (3'(mismatch[4 * group]) + 3'(mismatch[4 * group + 1]))
                                + (3'(mismatch[4 * group + 2]) + 3'(mismatch[4 * group + 3]));
        error_bits = (5'(errors_held[0]) + 5'(errors_held[1])) + (5'(errors_held[2]) + 5'(errors_held[3]));
        for (int bit_index = 0; bit_index < 7; bit_index++)
            seed[bit_index] = data_word[15 - bit_index];
    end

    // reseed from the received word until GOOD_WORDS words in a row agree
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            good <= '0;
            synced <= 1'b0;
        end else if (!sync && !count) begin
            good <= '0;
            synced <= 1'b0;
        end else if (!synced) begin
            if (clean && state != 7'h00) begin
                state <= state_next;
                good <= good + 3'd1;
                if (good == 3'(GOOD_WORDS - 1))
                    synced <= 1'b1;
            end else begin
                state <= seed;
                good <= '0;
            end
        end else begin
            state <= state_next;
        end
    end

    // a word's differences are counted in four registered groups, the groups are added in the next
    // word, and the counter takes the total in the word after that
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int group = 0; group < 4; group++)
                errors_held[group] <= '0;
            counting <= 1'b0;
            word_errors <= '0;
            word_counted <= 1'b0;
        end else begin
            for (int group = 0; group < 4; group++)
                errors_held[group] <= group_errors[group];
            counting <= count && synced && !clear;
            word_errors <= error_bits;
            word_counted <= counting && !clear;
        end
    end

    logic [16:0] errors_sum;
    assign errors_sum = 17'(errors) + 17'(word_errors);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
            words <= '0;
        end else if (clear) begin
            errors <= '0;
            words <= '0;
        end else if (word_counted) begin
            if (words != 16'hffff)
                words <= words + 16'd1;
            errors <= errors_sum[16] ? 16'hffff : errors_sum[15:0];
        end
    end

endmodule
