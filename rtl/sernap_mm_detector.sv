`timescale 1ns / 1ps

module sernap_mm_detector (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              blank,
    input  logic [15:0]       data_word,
    input  logic [15:0]       err_word,
    output logic signed [5:0] late,
    output logic signed [5:0] early,
    output logic signed [7:0] early_triple,
    output logic signed [5:0] level_error,
    output logic [4:0]        below
);

    // last bits of the previous word
    logic data_14;
    logic data_15;
    logic err_15;
    logic blank_15;

    logic [17:0] data_window;
    logic [16:0] err_window;

    // votes of one word: even slicer in 0..7, odd slicer in 8..15
    logic [15:0] vote;
    logic [15:0] vote_late;
    logic [15:0] used;

    // partial sums over four votes or four bits each
    logic signed [3:0] late_part [4];
    logic signed [3:0] early_part [4];
    logic signed [5:0] triple_part [4];
    logic signed [3:0] level_part [4];
    logic [2:0] below_part [4];
    logic signed [3:0] late_next [4];
    logic signed [3:0] early_next [4];
    logic signed [5:0] triple_next [4];
    logic [2:0] late_ones [4];
    logic [2:0] early_ones [4];
    logic signed [3:0] level_next [4];
    logic [2:0] below_next [4];

    // window positions 1..16 are data_15 of the previous word and bits 0..15 of this one
    assign data_window = {data_word, data_15, data_14};
    assign err_window = {err_word, err_15};

    function automatic logic [2:0] ones4(input logic [3:0] bits);
        return 3'(bits[0]) + 3'(bits[1]) + 3'(bits[2]) + 3'(bits[3]);
    endfunction

    // three times the ones of four bits, as a table rather than an adder and a multiplier
    function automatic logic [3:0] triple_ones4(input logic [3:0] bits);
        case (ones4(bits))
            3'd0: return 4'd0;
            3'd1: return 4'd3;
            3'd2: return 4'd6;
            3'd3: return 4'd9;
            default: return 4'd12;
        endcase
    endfunction

    always_comb begin
        // even slicer at L + delta votes on 0,1,1
        for (int pair = 0; pair < 8; pair++) begin
            vote[pair] = !data_window[2 * pair + 1] && data_window[2 * pair + 2] && data_window[2 * pair + 3];
            vote_late[pair] = err_window[2 * pair + 1];
        end

        // odd slicer at L - delta votes on 1,1,0; bit 15 of the previous word closes here
        for (int bit_index = -1; bit_index < 15; bit_index += 2) begin
            vote[8 + (bit_index + 1) / 2] = !(bit_index < 0 && blank_15)
                && data_window[bit_index + 1] && data_window[bit_index + 2] && !data_window[bit_index + 3];
            vote_late[8 + (bit_index + 1) / 2] = !err_window[bit_index + 1];
        end

        for (int bit_index = 0; bit_index < 16; bit_index++)
            used[bit_index] = data_word[bit_index];

        for (int group = 0; group < 4; group++) begin
            late_ones[group] = ones4(vote[4 * group +: 4] & vote_late[4 * group +: 4]);
            early_ones[group] = ones4(vote[4 * group +: 4] & ~vote_late[4 * group +: 4]);
            late_next[group] = $signed({1'b0, late_ones[group]}) - $signed({1'b0, early_ones[group]});
            early_next[group] = $signed({1'b0, early_ones[group]}) - $signed({1'b0, late_ones[group]});
            triple_next[group] = $signed({2'b0, triple_ones4(vote[4 * group +: 4] & ~vote_late[4 * group +: 4])})
                - $signed({2'b0, triple_ones4(vote[4 * group +: 4] & vote_late[4 * group +: 4])});
            level_next[group] = $signed({1'b0, ones4(used[4 * group +: 4] & err_word[4 * group +: 4])})
                - $signed({1'b0, ones4(used[4 * group +: 4] & ~err_word[4 * group +: 4])});
            below_next[group] = ones4(used[4 * group +: 4] & ~err_word[4 * group +: 4]);
        end

        // a blanked word keeps only the vote that closes the word before it (vote 8, in group 2);
        // the blank selects the sums at the end, off the path through the counts
        if (blank) begin
            for (int group = 0; group < 4; group++) begin
                late_next[group] = '0;
                early_next[group] = '0;
                triple_next[group] = '0;
                level_next[group] = '0;
                below_next[group] = '0;
            end
            late_next[2] = !vote[8] ? 4'sd0 : vote_late[8] ? 4'sd1 : -4'sd1;
            early_next[2] = !vote[8] ? 4'sd0 : vote_late[8] ? -4'sd1 : 4'sd1;
            triple_next[2] = !vote[8] ? 6'sd0 : vote_late[8] ? -6'sd3 : 6'sd3;
        end
    end

    // first word: partial sums
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_14 <= 1'b0;
            data_15 <= 1'b0;
            err_15 <= 1'b0;
            blank_15 <= 1'b0;
            for (int group = 0; group < 4; group++) begin
                late_part[group] <= '0;
                early_part[group] <= '0;
                triple_part[group] <= '0;
                level_part[group] <= '0;
                below_part[group] <= '0;
            end
        end else begin
            data_14 <= data_word[14];
            data_15 <= data_word[15];
            err_15 <= err_word[15];
            blank_15 <= blank;
            for (int group = 0; group < 4; group++) begin
                late_part[group] <= late_next[group];
                early_part[group] <= early_next[group];
                triple_part[group] <= triple_next[group];
                level_part[group] <= level_next[group];
                below_part[group] <= below_next[group];
            end
        end
    end

    // second word: totals, as two levels of adders
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            late <= '0;
            early <= '0;
            early_triple <= '0;
            level_error <= '0;
            below <= '0;
        end else begin
            late <= enable ? (6'(late_part[0]) + 6'(late_part[1])) + (6'(late_part[2]) + 6'(late_part[3])) : 6'sd0;

            // the loop's proportional step takes the votes negated, and three times that for its
            // raised gain, without an adder of its own
            early <= enable ? (6'(early_part[0]) + 6'(early_part[1])) + (6'(early_part[2]) + 6'(early_part[3]))
                            : 6'sd0;
            early_triple <= enable ? (8'(triple_part[0]) + 8'(triple_part[1])) + (8'(triple_part[2]) + 8'(triple_part[3]))
                                   : 8'sd0;
            level_error <= enable ? (6'(level_part[0]) + 6'(level_part[1])) + (6'(level_part[2]) + 6'(level_part[3]))
                                  : 6'sd0;
            below <= (5'(below_part[0]) + 5'(below_part[1])) + (5'(below_part[2]) + 5'(below_part[3]));
        end
    end

endmodule
