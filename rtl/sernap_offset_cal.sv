`timescale 1ns / 1ps

module sernap_offset_cal #(
    parameter int FLUSH_WORDS = 8,
    parameter int COUNT_WORDS = 64
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [15:0]       data_word,
    input  logic [15:0]       err_word,
    output logic              busy,
    output logic              done,
    output logic signed [5:0] trim [4],
    output logic [3:0]        fail
);

    localparam int SAMPLES = COUNT_WORDS * 8;
    localparam int HALF = SAMPLES / 2;
    localparam int COUNT_BITS = $clog2(SAMPLES + 1);

    // slicers in the order de, do, ee, eo
    logic signed [5:0] code;
    logic [6:0] word_count;
    logic counting;
    logic [COUNT_BITS-1:0] ones [4];
    logic [3:0] ones_in_word [4];
    logic [3:0] ones_counted [4];
    logic counted;
    logic judge;
    logic last_window;
    logic signed [5:0] window_code;
    logic [3:0] side_held;
    logic [3:0] in_band_held;
    logic [COUNT_BITS-1:0] distance_held [4];
    logic [COUNT_BITS-1:0] distance [4];
    logic [COUNT_BITS-1:0] best_distance [4];
    logic signed [5:0] best_code [4];
    logic [3:0] first_side;
    logic [3:0] previous_side;
    logic [COUNT_BITS-1:0] previous_distance [4];
    logic [3:0] crossed;
    logic [3:0] side;
    logic [3:0] in_band;
    logic [3:0] band_seen;
    logic [3:0] band_open;
    logic signed [5:0] band_first [4];
    logic signed [5:0] band_last [4];
    logic signed [6:0] band_sum [4];
    logic finishing;

    always_comb begin
        for (int slicer = 0; slicer < 4; slicer++)
            ones_in_word[slicer] = '0;
        for (int bit_index = 0; bit_index < 16; bit_index += 2) begin
            ones_in_word[0] += 4'(data_word[bit_index]);
            ones_in_word[1] += 4'(data_word[bit_index + 1]);
            ones_in_word[2] += 4'(err_word[bit_index]);
            ones_in_word[3] += 4'(err_word[bit_index + 1]);
        end
        for (int slicer = 0; slicer < 4; slicer++) begin
            side[slicer] = ones[slicer] >= COUNT_BITS'(HALF);
            distance[slicer] = side[slicer] ? ones[slicer] - COUNT_BITS'(HALF)
                                            : COUNT_BITS'(HALF) - ones[slicer];
            in_band[slicer] = distance[slicer] <= COUNT_BITS'(HALF / 2);
            band_sum[slicer] = 7'(band_first[slicer]) + 7'(band_last[slicer]);
        end
    end

    // ones of each word are counted in the word after it, and a window is judged in two words
    // after its last one, while the next code flushes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int slicer = 0; slicer < 4; slicer++)
                ones_counted[slicer] <= '0;
        end else begin
            for (int slicer = 0; slicer < 4; slicer++)
                ones_counted[slicer] <= ones_in_word[slicer];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            code <= '0;
            word_count <= '0;
            counting <= 1'b0;
            counted <= 1'b0;
            judge <= 1'b0;
            last_window <= 1'b0;
            window_code <= '0;
            finishing <= 1'b0;
            first_side <= '0;
            previous_side <= '0;
            side_held <= '0;
            in_band_held <= '0;
            crossed <= '0;
            band_seen <= '0;
            band_open <= '0;
            fail <= '0;
            for (int slicer = 0; slicer < 4; slicer++) begin
                ones[slicer] <= '0;
                distance_held[slicer] <= '0;
                previous_distance[slicer] <= '0;
                band_first[slicer] <= '0;
                band_last[slicer] <= '0;
                best_distance[slicer] <= '0;
                best_code[slicer] <= '0;
                trim[slicer] <= '0;
            end
        end else begin
            done <= 1'b0;
            counted <= 1'b0;
            judge <= 1'b0;
            if (start) begin
                busy <= 1'b1;
                code <= -6'sd31;
                word_count <= '0;
                counting <= 1'b0;
                last_window <= 1'b0;
                crossed <= '0;
                band_seen <= '0;
                band_open <= '0;
                fail <= '0;
                for (int slicer = 0; slicer < 4; slicer++) begin
                    ones[slicer] <= '0;
                    trim[slicer] <= -6'sd31;
                end
            end else if (busy && !counting) begin
                // decisions of the previous code are still in the pipeline
                word_count <= word_count + 7'd1;
                if (word_count == 7'(FLUSH_WORDS - 1)) begin
                    word_count <= '0;
                    counting <= 1'b1;
                end
            end else if (busy) begin
                word_count <= word_count + 7'd1;
                for (int slicer = 0; slicer < 4; slicer++)
                    ones[slicer] <= ones[slicer] + COUNT_BITS'(ones_counted[slicer]);
                if (word_count == 7'(COUNT_WORDS - 1)) begin
                    word_count <= '0;
                    counting <= 1'b0;
                    counted <= 1'b1;
                    window_code <= code;
                    if (code == 6'sd31) begin
                        busy <= 1'b0;
                        last_window <= 1'b1;
                    end else begin
                        code <= code + 6'sd1;
                        for (int slicer = 0; slicer < 4; slicer++)
                            trim[slicer] <= code + 6'sd1;
                    end
                end
            end

            // first word after a window: its count against half
            if (counted) begin
                judge <= 1'b1;
                side_held <= side;
                in_band_held <= in_band;
                for (int slicer = 0; slicer < 4; slicer++) begin
                    distance_held[slicer] <= distance[slicer];
                    ones[slicer] <= '0;
                end
            end

            // second word: the window against the codes before it
            if (judge) begin
                finishing <= last_window;
                last_window <= 1'b0;
                for (int slicer = 0; slicer < 4; slicer++) begin
                    previous_side[slicer] <= side_held[slicer];
                    previous_distance[slicer] <= distance_held[slicer];

                    // first run of codes whose count lies between a quarter and three quarters
                    if (in_band_held[slicer] && !band_seen[slicer]) begin
                        band_seen[slicer] <= 1'b1;
                        band_open[slicer] <= 1'b1;
                        band_first[slicer] <= window_code;
                        band_last[slicer] <= window_code;
                    end else if (in_band_held[slicer] && band_open[slicer]) begin
                        band_last[slicer] <= window_code;
                    end else if (!in_band_held[slicer]) begin
                        band_open[slicer] <= 1'b0;
                    end

                    if (window_code == -6'sd31) begin
                        first_side[slicer] <= side_held[slicer];
                        best_distance[slicer] <= distance_held[slicer];
                        best_code[slicer] <= window_code;
                    end else if (!crossed[slicer] && side_held[slicer] != previous_side[slicer]) begin
                        // a step that jumps over half picks the nearer of its two codes
                        crossed[slicer] <= 1'b1;
                        if (distance_held[slicer] <= previous_distance[slicer]
                            && distance_held[slicer] <= best_distance[slicer]) begin
                            best_distance[slicer] <= distance_held[slicer];
                            best_code[slicer] <= window_code;
                        end else if (previous_distance[slicer] <= best_distance[slicer]) begin
                            best_distance[slicer] <= previous_distance[slicer];
                            best_code[slicer] <= window_code - 6'sd1;
                        end
                    end else if (distance_held[slicer] < best_distance[slicer]) begin
                        best_distance[slicer] <= distance_held[slicer];
                        best_code[slicer] <= window_code;
                    end
                end
            end

            // result: the middle of the band, where feedthrough of the data flattens the count, or
            // else the crossing; a slicer that never crossed half keeps the end code nearest to it
            if (finishing) begin
                finishing <= 1'b0;
                done <= 1'b1;
                for (int slicer = 0; slicer < 4; slicer++) begin
                    fail[slicer] <= !crossed[slicer];
                    if (crossed[slicer] && band_seen[slicer])
                        trim[slicer] <= 6'(band_sum[slicer] >>> 1);
                    else if (crossed[slicer])
                        trim[slicer] <= best_code[slicer];
                    else
                        trim[slicer] <= first_side[slicer] ? 6'sd31 : -6'sd31;
                end
            end
        end
    end

endmodule
