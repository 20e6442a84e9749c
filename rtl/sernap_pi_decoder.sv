`timescale 1ns / 1ps

module sernap_pi_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] code,
    output logic [4:0] applied,
    output logic [1:0] pi_sel,
    output logic [1:0] pi_sel_b,
    output logic [7:0] pi_therm,
    output logic [7:0] pi_therm_b
);

    function automatic logic [3:0] odd_units(input logic [4:0] value);
        return value[3] ? 4'd8 - {1'b0, value[2:0]} : {1'b0, value[2:0]};
    endfunction

    // quadrants 0..3 use (I,Q), (IB,Q), (IB,QB), (I,QB)
    function automatic logic select_even(input logic [4:0] value);
        return value[4] ^ value[3];
    endfunction

    function automatic logic select_odd(input logic [4:0] value);
        return value[4];
    endfunction

    function automatic logic [7:0] thermometer(input logic [3:0] units);
        logic [7:0] word;
        for (int unit = 0; unit < 8; unit++)
            word[unit] = unit < units;
        return word;
    endfunction

    logic [4:0] difference;
    logic [4:0] next_code;
    logic [3:0] next_units;
    logic       move;
    logic       flip_even;
    logic       flip_odd;
    logic [4:0] applied_next;
    logic [1:0] select_next;

    // one step toward the requested code, the short way round
    always_comb begin
        difference = code - applied;
        move = difference != 5'd0;
        next_code = difference[4] ? applied - 5'd1 : applied + 5'd1;
        next_units = odd_units(next_code);

        // a select may only change while its input carries no unit, so the
        // step past a quadrant boundary waits one word for the select
        flip_even = move && next_units != 4'd8 && select_even(next_code) != pi_sel[0];
        flip_odd = move && next_units != 4'd0 && select_odd(next_code) != pi_sel[1];

        applied_next = applied;
        select_next = pi_sel;
        if (flip_even || flip_odd) begin
            if (flip_even)
                select_next[0] = ~pi_sel[0];
            if (flip_odd)
                select_next[1] = ~pi_sel[1];
        end else if (move) begin
            applied_next = next_code;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            applied <= '0;
            pi_sel <= 2'b00;
            pi_sel_b <= 2'b11;
            pi_therm <= 8'h00;
            pi_therm_b <= 8'hff;
        end else begin
            applied <= applied_next;
            pi_sel <= select_next;
            pi_sel_b <= ~select_next;
            pi_therm <= thermometer(odd_units(applied_next));
            pi_therm_b <= ~thermometer(odd_units(applied_next));
        end
    end

endmodule
