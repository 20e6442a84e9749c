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

    // a select may only change while its input carries no unit, so the step past a quadrant
    // boundary waits one word for the select
    function automatic logic [1:0] flips(input logic [4:0] value, input logic [1:0] select);
        return {odd_units(value) != 4'd0 && select_odd(value) != select[1],
                odd_units(value) != 4'd8 && select_even(value) != select[0]};
    endfunction

    logic [4:0] difference;
    logic [4:0] code_up;
    logic [4:0] code_down;
    logic [1:0] flip_up;
    logic [1:0] flip_down;
    logic [7:0] therm_up;
    logic [7:0] therm_down;
    logic       move;
    logic       up;
    logic [1:0] flip;
    logic [4:0] applied_next;
    logic [1:0] select_next;
    logic [7:0] therm_next;

    // both neighbours of the applied code are decoded beside the comparison with the loop's code,
    // so that the comparison only picks one of them
    always_comb begin
        code_up = applied + 5'd1;
        code_down = applied - 5'd1;
        flip_up = flips(code_up, pi_sel);
        flip_down = flips(code_down, pi_sel);
        therm_up = thermometer(odd_units(code_up));
        therm_down = thermometer(odd_units(code_down));

        // one step toward the requested code, the short way round
        difference = code - applied;
        move = code != applied;
        up = !difference[4];

        flip = !move ? 2'b00 : up ? flip_up : flip_down;
        applied_next = applied;
        select_next = pi_sel ^ flip;
        therm_next = pi_therm;
        if (move && flip == 2'b00) begin
            applied_next = up ? code_up : code_down;
            therm_next = up ? therm_up : therm_down;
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
            pi_therm <= therm_next;
            pi_therm_b <= ~therm_next;
        end
    end

endmodule
