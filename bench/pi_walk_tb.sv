`timescale 1ns / 1ps

// Walks sernap_pi_decoder one code a step: up from code 0 to 31 and across the wrap to 1, then
// down across the wrap to 31 and on to 0, so that the walk passes every quadrant boundary in both
// directions. Each step holds the requested code until the decoder
// applies it, so every word that the decoder makes on the way is printed, words that only move a
// select included, as "word <direction> <applied> <pi_sel> <pi_therm>".
module pi_walk_tb;

    // a step takes one word, or two where a select moves first
    localparam int MAX_WORDS = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0] code = '0;
    logic [4:0] applied;
    logic [1:0] pi_sel;
    logic [1:0] pi_sel_b;
    logic [7:0] pi_therm;
    logic [7:0] pi_therm_b;

    sernap_pi_decoder dut (.*);

    always #4 clk = ~clk;

    task automatic show(input int direction);
        if (pi_sel_b !== ~pi_sel || pi_therm_b !== ~pi_therm) begin
            $display("error: complements disagree at code %0d", applied);
            $finish;
        end
        $display("word %0d %0d %0d %0d", direction, applied, pi_sel, pi_therm);
    endtask

    int words;
    logic [4:0] target;

    initial begin
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        show(0);
        for (int leg = 0; leg < 2; leg++) begin
            for (int steps = 0; steps < 33; steps++) begin
                words = 0;
                target = leg == 0 ? applied + 5'd1 : applied - 5'd1;
                code = target;
                do begin
                    @(posedge clk);
                    #1 show(leg == 0 ? 1 : -1);
                    words++;
                end while (applied != target && words < MAX_WORDS);
                if (applied != target) begin
                    $display("error: code %0d not applied within %0d words", target, MAX_WORDS);
                    $finish;
                end
            end
        end
        $display("done");
        $finish;
    end

endmodule
