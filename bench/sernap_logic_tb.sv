`timescale 1ns / 1ps

module sernap_logic_tb #(
    parameter int SETTLE_WORDS = 15625
) ();

    logic clk125 = 1'b0;
    logic clk250 = 1'b0;
    logic tick = 1'b0;
    logic rst_n = 1'b0;
    logic [31:0] words_in = '0;
    logic [15:0] data_in;
    logic [15:0] err_in;
    logic [7:0] data = '0;
    logic [7:0] err = '0;
    logic [3:0] addr = '0;
    logic [15:0] wdata = '0;
    logic we = 1'b0;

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

    assign data_in = words_in[15:0];
    assign err_in = words_in[31:16];

    // every control and a few internal states in one vector, read once a word
    logic [109:0] controls;
    assign controls = {dut.integrator, dut.offset, dut.level, dut.state, rdata, vcm_fast, ck_en, cal, pd,
                       trim_eo, trim_ee, trim_do, trim_de, level_o, level_e, pi_therm_b, pi_therm, pi_sel_b, pi_sel};

    sernap_logic #(
        .SETTLE_WORDS(SETTLE_WORDS)
    ) dut (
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

    // clk125 rises with every other clk250 rising edge
    initial begin
        forever begin
            #2 clk250 = 1'b1;
            clk125 = ~clk125;
            #2 clk250 = 1'b0;
        end
    end

    // the harness reads controls and writes the next word on tick
    always @(posedge clk125) begin
        #1 tick = 1'b1;
        #1 tick = 1'b0;
    end

    // first byte for the mid-word clk250 edge, second for the next clk125 edge
    always @(negedge clk250) begin
        if (clk125) begin
            data = data_in[7:0];
            err = err_in[7:0];
        end else begin
            data = data_in[15:8];
            err = err_in[15:8];
        end
    end

endmodule
