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
    logic [6:0] seed;
    logic [2:0] good;

    always_comb begin
        state_next = state;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            expected[bit_index] = state_next[6] ^ state_next[5];
            state_next = {state_next[5:0], expected[bit_index]};
        end
        mismatch = expected ^ data_word;
        error_bits = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            error_bits += 5'(mismatch[bit_index]);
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
            if (error_bits == 5'd0 && state != 7'h00) begin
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors <= '0;
            words <= '0;
        end else if (clear) begin
            errors <= '0;
            words <= '0;
        end else if (count && synced) begin
            if (words != 16'hffff)
                words <= words + 16'd1;
            if (errors > 16'hffff - 16'(error_bits))
                errors <= 16'hffff;
            else
                errors <= errors + 16'(error_bits);
        end
    end

endmodule
