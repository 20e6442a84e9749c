`timescale 1ns / 1ps

module tb_sernap_deser16;

    // harness options, used only by the tests of this bench
    parameter int EXTRA_STAGES = 0;  // 0 to 4
    parameter bit SWAP_BYTES = 0;
    parameter bit FORCE_UNKNOWN = 0;
    parameter int WORDS = 64;

    localparam int MAX_LATENCY = 8;
    localparam int TAP = EXTRA_STAGES == 0 ? 1 : EXTRA_STAGES;
    localparam int HISTORY = 4096;

    logic rst_n;
    logic clk250 = 1'b0;
    logic clk125 = 1'b0;
    logic [7:0] data = 8'h00;
    logic [7:0] err = 8'h00;
    logic [15:0] data_word;
    logic [15:0] err_word;

    int edge_count = 0;
    int this_edge = 0;
    int run_edges = 0;

    sernap_deser16 dut (
        .rst_n(rst_n),
        .rst250_n(rst_n),
        .clk250(clk250),
        .clk125(clk125),
        .data(data),
        .err(err),
        .data_word(data_word),
        .err_word(err_word)
    );

    // words as the logic sees them
    logic [15:0] data_delay [1:4];
    logic [15:0] err_delay [1:4];
    logic [15:0] data_delayed;
    logic [15:0] err_delayed;
    logic [15:0] data_ordered;
    logic [15:0] err_ordered;
    logic [15:0] data_seen;
    logic [15:0] err_seen;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            for (int stage = 1; stage <= 4; stage++) begin
                data_delay[stage] <= '0;
                err_delay[stage] <= '0;
            end
        end else begin
            data_delay[1] <= data_word;
            err_delay[1] <= err_word;
            for (int stage = 2; stage <= 4; stage++) begin
                data_delay[stage] <= data_delay[stage - 1];
                err_delay[stage] <= err_delay[stage - 1];
            end
        end
    end

    assign data_delayed = EXTRA_STAGES == 0 ? data_word : data_delay[TAP];
    assign err_delayed = EXTRA_STAGES == 0 ? err_word : err_delay[TAP];
    assign data_ordered = SWAP_BYTES ? {data_delayed[7:0], data_delayed[15:8]} : data_delayed;
    assign err_ordered = SWAP_BYTES ? {err_delayed[7:0], err_delayed[15:8]} : err_delayed;
    assign data_seen = FORCE_UNKNOWN && run_edges > 20
        ? {data_ordered[15:4], 1'bx, data_ordered[2:0]} : data_ordered;
    assign err_seen = err_ordered;

    // byte streams, maximal 8-bit sequences, so no byte is zero
    logic [7:0] data_history [0:HISTORY - 1];
    logic [7:0] err_history [0:HISTORY - 1];
    logic [7:0] data_state = 8'h01;
    logic [7:0] err_state = 8'h5a;

    function automatic logic [7:0] advance(input logic [7:0] state);
        return {state[6:0], state[7] ^ state[5] ^ state[4] ^ state[3]};
    endfunction

    initial begin
        for (int k = 0; k < HISTORY; k++) begin
            data_history[k] = data_state;
            err_history[k] = err_state;
            data_state = advance(data_state);
            err_state = advance(err_state);
        end
    end

    // clocks, and a bus that changes midway between clk250 rising edges
    task automatic run_clocks(input int edges);
        logic word_level;
        for (int k = 0; k < edges; k++) begin
            word_level = (run_edges % 2 == 0);
            this_edge = edge_count;
            edge_count++;
            run_edges++;
            clk250 = 1'b1;
            clk125 = word_level;
            #2;
            clk250 = 1'b0;
            data = data_history[edge_count];
            err = err_history[edge_count];
            #2;
        end
    endtask

    // checks at every clk125 rising edge
    int latency = -1;
    int phase_latency = -1;
    int phase_start = 0;
    int words_checked = 0;
    int word_errors = 0;
    int unknown_outputs = 0;

    function automatic bit pair_matches(input int first, input logic [15:0] seen_data,
                                        input logic [15:0] seen_err);
        return seen_data === {data_history[first + 1], data_history[first]}
            && seen_err === {err_history[first + 1], err_history[first]};
    endfunction

    always @(posedge clk125) begin
        int current;
        int found;
        current = this_edge;
        #1;
        if ($isunknown({data_seen, err_seen})) begin
            unknown_outputs++;
        end else if (phase_latency < 0) begin
            found = -1;
            for (int candidate = MAX_LATENCY; candidate >= 1; candidate--) begin
                if (current - candidate >= phase_start
                    && pair_matches(current - candidate, data_seen, err_seen)) begin
                    found = candidate;
                end
            end
            if (found > 0) begin
                phase_latency = found;
                words_checked++;
                if (latency < 0) latency = found;
                else if (found != latency) word_errors++;
            end else if (current - phase_start > MAX_LATENCY) begin
                words_checked++;
                word_errors++;
            end
        end else if (current - phase_latency >= phase_start) begin
            words_checked++;
            if (!pair_matches(current - phase_latency, data_seen, err_seen)) word_errors++;
        end
    end

    task automatic check_reset_state(input string where);
        #0.1;
        if ($isunknown({data_word, err_word, data_seen, err_seen})) begin
            unknown_outputs++;
            $display("unknown output %s", where);
        end else if (data_word !== '0 || err_word !== '0) begin
            word_errors++;
            $display("output not cleared %s", where);
        end
    endtask

    task automatic start_phase();
        phase_latency = -1;
        phase_start = edge_count;
        run_edges = 0;
    endtask

    initial begin
        // power-up reset with the divider held, so both clocks are stopped
        rst_n = 1'b0;
        #10;
        check_reset_state("during power-up reset");
        data = data_history[edge_count];
        err = err_history[edge_count];
        #3 rst_n = 1'b1;
        #5;
        start_phase();
        run_clocks(2 * WORDS);

        // reset between clock edges, then a restart
        #1.3 rst_n = 1'b0;
        check_reset_state("after reset in operation");
        #20 rst_n = 1'b1;
        #5;
        start_phase();
        run_clocks(2 * WORDS);
        #10;

        $display("rtl_words = %0d", words_checked);
        $display("rtl_latency_cycles = %0d", latency);
        $display("rtl_word_errors = %0d", word_errors);
        $display("rtl_unknown_outputs = %0d", unknown_outputs);
        if (latency < 1 || word_errors != 0 || unknown_outputs != 0 || words_checked < WORDS) begin
            $fatal(1, "8:16 stage failed");
        end
        $finish;
    end

endmodule
