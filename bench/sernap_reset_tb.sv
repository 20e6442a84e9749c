`timescale 1ns / 1ps

module sernap_reset_tb;

    // test options, used only by the tests of this bench
    parameter bit SKIP_RESET = 0;
    parameter bit START_CLOCKS = 1;

    logic clk125 = 1'bx;
    logic clk250 = 1'bx;
    logic rst_n = 1'bx;
    logic [7:0] data = 'x;
    logic [7:0] err = 'x;
    logic [3:0] addr = 'x;
    logic [15:0] wdata = 'x;
    logic we = 1'bx;

    logic [15:0] rdata;
    logic [15:0] data_word;
    logic [1:0] pi_sel;
    logic [1:0] pi_sel_b;
    logic [7:0] pi_therm;
    logic [7:0] pi_therm_b;
    logic [6:0] level_e;
    logic [6:0] level_o;
    logic [5:0] trim_de;
    logic [5:0] trim_do;
    logic [5:0] trim_ee;
    logic [5:0] trim_eo;
    logic pd;
    logic cal;
    logic ck_en;
    logic vcm_fast;

    sernap_logic dut (
        .clk125(clk125),
        .clk250(clk250),
        .rst_n(rst_n),
        .data(data),
        .err(err),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .data_word(data_word),
        .pi_sel(pi_sel),
        .pi_sel_b(pi_sel_b),
        .pi_therm(pi_therm),
        .pi_therm_b(pi_therm_b),
        .level_e(level_e),
        .level_o(level_o),
        .trim_de(trim_de),
        .trim_do(trim_do),
        .trim_ee(trim_ee),
        .trim_eo(trim_eo),
        .pd(pd),
        .cal(cal),
        .ck_en(ck_en),
        .vcm_fast(vcm_fast)
    );

    logic [131:0] outputs;
    assign outputs = {rdata, data_word, pi_sel, pi_sel_b, pi_therm, pi_therm_b, level_e, level_o,
                      trim_de, trim_do, trim_ee, trim_eo, pd, cal, ck_en, vcm_fast};

    function automatic int unknown_bits(input logic [131:0] value);
        int count = 0;
        for (int index = 0; index < 132; index++)
            if ($isunknown(value[index]))
                count++;
        return count;
    endfunction

    int unknown_in_reset = 0;
    int unknown_after = 0;
    int illegal = 0;

    // code 0: I and Q selected, no unit on Q
    task automatic check_code_zero(input string when);
        if (pi_sel !== 2'b00 || pi_sel_b !== 2'b11 || pi_therm !== 8'h00 || pi_therm_b !== 8'hff) begin
            illegal++;
            $display("interpolator not at code 0 %s: sel %b/%b therm %b/%b", when, pi_sel, pi_sel_b,
                     pi_therm, pi_therm_b);
        end
    endtask

    initial begin
        // power-up: clocks stopped, every input unknown, then reset asserted
        #20;
        if (!SKIP_RESET)
            rst_n = 1'b0;
        #20;
        unknown_in_reset = unknown_bits(outputs);
        check_code_zero("in reset");

        // clk125 stays stopped while clk250 starts under reset
        clk250 = 1'b0;
        repeat (8) #2 clk250 = ~clk250;
        if (unknown_bits(outputs) > unknown_in_reset)
            unknown_in_reset = unknown_bits(outputs);

        // clocks run, inputs known, reset released
        data = '0;
        err = '0;
        addr = '0;
        wdata = '0;
        we = 1'b0;
        if (START_CLOCKS) begin
            clk125 = 1'b0;
            fork
                forever begin
                    #2 clk250 = 1'b1;
                    clk125 = ~clk125;
                    #2 clk250 = 1'b0;
                end
            join_none
        end
        #40;
        if (!SKIP_RESET)
            rst_n = 1'b1;
        repeat (64) begin
            #8;
            if (unknown_bits(outputs) > unknown_after)
                unknown_after = unknown_bits(outputs);
        end
        check_code_zero("after release");

        $display("reset_unknown_outputs = %0d", unknown_in_reset + unknown_after);
        $display("reset_illegal_controls = %0d", illegal);
        $finish;
    end

endmodule
