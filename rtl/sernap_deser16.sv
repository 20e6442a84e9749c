`timescale 1ns / 1ps

module sernap_deser16 (
    input  logic        rst_n,
    input  logic        rst250_n,
    input  logic        clk250,
    input  logic        clk125,
    input  logic [7:0]  data,
    input  logic [7:0]  err,
    output logic [15:0] data_word,
    output logic [15:0] err_word
);

    logic [7:0] data_first;
    logic [7:0] err_first;

    // byte register
    // reloaded on every clk250 edge, it holds the first byte at each clk125 edge
    always_ff @(posedge clk250 or negedge rst250_n) begin
        if (!rst250_n) begin
            data_first <= '0;
            err_first <= '0;
        end else begin
            data_first <= data;
            err_first <= err;
        end
    end

    // word register, bit 0 earliest
    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            data_word <= '0;
            err_word <= '0;
        end else begin
            data_word <= {data, data_first};
            err_word <= {err, err_first};
        end
    end

endmodule
