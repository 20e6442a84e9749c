`timescale 1ns / 1ps

module sernap_mm_detector (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              blank,
    input  logic [15:0]       data_word,
    input  logic [15:0]       err_word,
    output logic signed [5:0] late,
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
    logic signed [5:0] late_sum;
    logic signed [5:0] level_sum;
    logic [4:0] below_sum;

    // window positions 1..16 are data_15 of the previous word and bits 0..15 of this one
    assign data_window = {data_word, data_15, data_14};
    assign err_window = {err_word, err_15};

    always_comb begin
        late_sum = '0;

        // even slicer at L + delta votes on 0,1,1
        for (int bit_index = 0; bit_index < 16; bit_index += 2) begin
            if (!blank && !data_window[bit_index + 1] && data_window[bit_index + 2] && data_window[bit_index + 3])
                late_sum = err_window[bit_index + 1] ? late_sum + 6'sd1 : late_sum - 6'sd1;
        end

        // odd slicer at L - delta votes on 1,1,0; bit 15 of the previous word closes here
        for (int bit_index = -1; bit_index < 15; bit_index += 2) begin
            if (!(bit_index < 0 ? blank_15 : blank)
                && data_window[bit_index + 1] && data_window[bit_index + 2] && !data_window[bit_index + 3])
                late_sum = err_window[bit_index + 1] ? late_sum - 6'sd1 : late_sum + 6'sd1;
        end
    end

    always_comb begin
        level_sum = '0;
        below_sum = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if (!blank && data_word[bit_index]) begin
                level_sum = err_word[bit_index] ? level_sum + 6'sd1 : level_sum - 6'sd1;
                below_sum = err_word[bit_index] ? below_sum : below_sum + 5'd1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_14 <= 1'b0;
            data_15 <= 1'b0;
            err_15 <= 1'b0;
            blank_15 <= 1'b0;
            late <= '0;
            level_error <= '0;
            below <= '0;
        end else begin
            data_14 <= data_word[14];
            data_15 <= data_word[15];
            err_15 <= err_word[15];
            blank_15 <= blank;
            late <= enable ? late_sum : 6'sd0;
            level_error <= enable ? level_sum : 6'sd0;
            below <= below_sum;
        end
    end

endmodule
