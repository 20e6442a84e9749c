`timescale 1ns / 1ps

module sernap_logic #(
    parameter int SETTLE_WORDS = 15625,
    parameter logic [3:0] KP_RESET = 4'd3,
    parameter logic [3:0] KI_RESET = 4'd4,
    parameter int TAP_WORDS = 4
) (
    input  logic        clk125,
    input  logic        clk250,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic [7:0]  err,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic [15:0] data_word,
    output logic [1:0]  pi_sel,
    output logic [1:0]  pi_sel_b,
    output logic [7:0]  pi_therm,
    output logic [7:0]  pi_therm_b,
    output logic [6:0]  level_e,
    output logic [6:0]  level_o,
    output logic [5:0]  trim_de,
    output logic [5:0]  trim_do,
    output logic [5:0]  trim_ee,
    output logic [5:0]  trim_eo,
    output logic        pd,
    output logic        cal,
    output logic        ck_en,
    output logic        vcm_fast
);

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [3:0] PI_CODE = 4'd2;
    localparam logic [3:0] LEVEL = 4'd3;
    localparam logic [3:0] PHASE_OFFSET = 4'd4;
    localparam logic [3:0] TRIM_DE = 4'd5;
    localparam logic [3:0] TRIM_DO = 4'd6;
    localparam logic [3:0] TRIM_EE = 4'd7;
    localparam logic [3:0] TRIM_EO = 4'd8;
    localparam logic [3:0] LOOP = 4'd9;
    localparam logic [3:0] FREQ = 4'd10;
    localparam logic [3:0] ERRORS = 4'd11;
    localparam logic [3:0] WORDS = 4'd12;

    // reset released on clk125 through two flops
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // the byte register has its own release on clk250, because clk125's release leaves a
    // recovery check of half a word on the faster clock
    logic reset250_meta;
    logic reset250_n;

    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n) begin
            reset250_meta <= 1'b0;
            reset250_n <= 1'b0;
        end else begin
            reset250_meta <= 1'b1;
            reset250_n <= reset250_meta;
        end
    end

    // 8:16 stage
    logic [15:0] err_word;

    sernap_deser16 deser16 (
        .rst_n(reset_n),
        .rst250_n(reset250_n),
        .clk250(clk250),
        .clk125(clk125),
        .data(data),
        .err(err),
        .data_word(data_word),
        .err_word(err_word)
    );

    // control register
    logic enable;
    logic idle;
    logic cal_request;
    logic cdr_enable;
    logic force_pi;
    logic force_level;
    logic force_trim;
    logic clear;
    logic [3:0] kp;
    logic [3:0] ki;
    logic [4:0] pi_target;
    logic signed [4:0] offset;
    logic [5:0] trim [4];

    logic write_ctrl;
    assign write_ctrl = we && addr == CTRL;

    always_ff @(posedge clk125 or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            idle <= 1'b0;
            cal_request <= 1'b0;
            cdr_enable <= 1'b0;
            force_pi <= 1'b0;
            force_level <= 1'b0;
            force_trim <= 1'b0;
            clear <= 1'b0;
            kp <= KP_RESET;
            ki <= KI_RESET;
        end else begin
            clear <= write_ctrl && wdata[7];
            if (write_ctrl) begin
                enable <= wdata[0];
                idle <= wdata[1];
                cal_request <= wdata[2];
                cdr_enable <= wdata[3];
                force_pi <= wdata[4];
                force_level <= wdata[5];
                force_trim <= wdata[6];
            end
            if (we && addr == LOOP) begin
                kp <= wdata[3:0];
                ki <= wdata[7:4];
            end
        end
    end

    // sequencer
    logic [3:0] state;
    logic locked;
    logic timeout;
    logic restart;
    logic cal_start;
    logic train_start;
    logic loop_run;
    logic adapt;
    logic check_sync;
    logic check_count;
    logic cal_busy;
    logic cal_done;
    logic train_busy;
    logic train_done;
    logic train_freeze;
    logic train_track;
    logic train_centre;
    logic signed [1:0] train_nudge;
    logic train_estimate;
    logic synced;
    logic idle_hold;
    logic boost;
    logic recall;
    logic pause;
    logic slow;
    logic slow_update;
    logic signed [5:0] late;
    logic signed [5:0] early;
    logic signed [7:0] early_triple;
    logic signed [5:0] level_error;
    logic [4:0] below;

    sernap_sequencer #(
        .SETTLE_WORDS(SETTLE_WORDS)
    ) sequencer (
        .clk(clk125),
        .rst_n(reset_n),
        .enable(enable),
        .cal_request(cal_request && !force_trim),
        .cdr_enable(cdr_enable),
        .train_request(!force_level),
        .cal_done(cal_done),
        .train_done(train_done),
        .synced(synced),
        .idle(idle),
        .late(late),
        .level_error(level_error),
        .state(state),
        .locked(locked),
        .timeout(timeout),
        .restart(restart),
        .pd(pd),
        .cal(cal),
        .ck_en(ck_en),
        .vcm_fast(vcm_fast),
        .cal_start(cal_start),
        .train_start(train_start),
        .loop_run(loop_run),
        .adapt(adapt),
        .check_sync(check_sync),
        .check_count(check_count),
        .hold(idle_hold),
        .boost(boost),
        .recall(recall),
        .pause(pause),
        .slow(slow),
        .slow_update(slow_update)
    );

    // words from a tap change to the error word whose decisions it spoils: one to the slicers, one
    // of decisions, one of the deserialiser and the 8:16 register
    logic tap_changed;
    logic [TAP_WORDS-1:0] spoiled;

    always_ff @(posedge clk125 or negedge reset_n) begin
        if (!reset_n)
            spoiled <= '0;
        else
            spoiled <= {spoiled[TAP_WORDS-2:0], tap_changed};
    end

    // phase detector and level errors
    sernap_mm_detector detector (
        .clk(clk125),
        .rst_n(reset_n),
        .enable(adapt && !train_freeze),
        .blank(spoiled[TAP_WORDS-1]),
        .data_word(data_word),
        .err_word(err_word),
        .late(late),
        .early(early),
        .early_triple(early_triple),
        .level_error(level_error),
        .below(below)
    );

    // loop
    logic [4:0] loop_code;
    logic [4:0] loop_next_code;
    logic [4:0] applied_code;
    logic signed [15:0] integrator;
    logic signed [15:0] frequency;

    sernap_cdr_loop loop (
        .clk(clk125),
        .rst_n(reset_n),
        .run(loop_run),
        .restart(restart),
        .hold(train_freeze || idle_hold),
        .integrate(!train_busy && !pause),
        .train(train_busy),
        .estimate(train_estimate),
        .track(train_track),
        .centre(train_centre),
        .nudge(train_nudge),
        .boost(boost),
        .recall(recall),
        .slow(slow),
        .slow_update(slow_update),
        .late(late),
        .early(early),
        .early_triple(early_triple),
        .kp(kp),
        .ki(ki),
        .force_code(force_pi),
        .target(pi_target),
        .code(loop_code),
        .next_code(loop_next_code),
        .integrator(integrator),
        .frequency(frequency)
    );

    sernap_pi_decoder decoder (
        .clk(clk125),
        .rst_n(reset_n),
        .code(loop_code),
        .applied(applied_code),
        .pi_sel(pi_sel),
        .pi_sel_b(pi_sel_b),
        .pi_therm(pi_therm),
        .pi_therm_b(pi_therm_b)
    );

    // the walk starts from the present code when force_pi is raised
    always_ff @(posedge clk125 or negedge reset_n) begin
        if (!reset_n)
            pi_target <= '0;
        else if (we && addr == PI_CODE && force_pi)
            pi_target <= wdata[4:0];
        else if (!force_pi)
            pi_target <= loop_next_code;
    end

    // level and balance shift
    logic [6:0] level;
    logic level_at_end;
    logic train_override;
    logic [6:0] train_level;
    logic signed [4:0] train_offset;
    logic [6:0] train_margin;
    logic phase_fail;

    sernap_level level_loop (
        .clk(clk125),
        .rst_n(reset_n),
        .adapt(adapt && !force_level && !train_freeze),
        .level_error(level_error),
        .load(we && addr == LEVEL && force_level),
        .load_value(wdata[6:0]),
        .offset(offset),
        .override(train_override),
        .override_level(train_level),
        .zero(cal),
        .clear(clear || restart),
        .level(level),
        .level_e(level_e),
        .level_o(level_o),
        .changed(tap_changed),
        .at_end(level_at_end)
    );

    sernap_phase_train train (
        .clk(clk125),
        .rst_n(reset_n),
        .start(train_start),
        .level(level),
        .below(below),
        .late(late),
        .busy(train_busy),
        .done(train_done),
        .freeze(train_freeze),
        .track(train_track),
        .centre(train_centre),
        .nudge(train_nudge),
        .estimate(train_estimate),
        .override(train_override),
        .override_level(train_level),
        .offset(train_offset),
        .margin(train_margin),
        .phase_fail(phase_fail)
    );

    always_ff @(posedge clk125 or negedge reset_n) begin
        if (!reset_n)
            offset <= '0;
        else if (force_level && we && addr == PHASE_OFFSET)
            offset <= wdata[4:0];
        else if (!force_level && (train_busy || train_done))
            offset <= train_offset;
    end

    // offset calibration
    logic signed [5:0] cal_trim [4];
    logic [3:0] cal_fail;

    sernap_offset_cal offset_cal (
        .clk(clk125),
        .rst_n(reset_n),
        .start(cal_start),
        .data_word(data_word),
        .err_word(err_word),
        .busy(cal_busy),
        .done(cal_done),
        .trim(cal_trim),
        .fail(cal_fail)
    );

    function automatic logic [5:0] sign_magnitude(input logic signed [5:0] value);
        return value < 0 ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};
    endfunction

    always_ff @(posedge clk125 or negedge reset_n) begin
        if (!reset_n) begin
            for (int slicer = 0; slicer < 4; slicer++)
                trim[slicer] <= '0;
        end else begin
            for (int slicer = 0; slicer < 4; slicer++) begin
                if (force_trim && we && addr == TRIM_DE + 4'(slicer))
                    trim[slicer] <= wdata[5:0];
                else if (!force_trim && (cal_busy || cal_done))
                    trim[slicer] <= sign_magnitude(cal_trim[slicer]);
            end
        end
    end

    assign trim_de = trim[0];
    assign trim_do = trim[1];
    assign trim_ee = trim[2];
    assign trim_eo = trim[3];

    // checker
    logic [15:0] errors;
    logic [15:0] words;

    sernap_prbs_check prbs_checker (
        .clk(clk125),
        .rst_n(reset_n),
        .data_word(data_word),
        .sync(check_sync),
        .count(check_count),
        .clear(clear || restart),
        .synced(synced),
        .errors(errors),
        .words(words)
    );

    // read port, one word after the address
    logic [15:0] status;
    assign status = {4'd0, timeout, phase_fail, level_at_end, cal_fail, locked, state};

    always_ff @(posedge clk125 or negedge reset_n) begin
        if (!reset_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CTRL: rdata <= {8'd0, 1'b0, force_trim, force_level, force_pi, cdr_enable, cal_request,
                                idle, enable};
                STATUS: rdata <= status;
                PI_CODE: rdata <= {11'd0, applied_code};
                LEVEL: rdata <= {9'd0, level};
                PHASE_OFFSET: rdata <= {1'b0, train_margin, 3'd0, offset};
                TRIM_DE: rdata <= {10'd0, trim[0]};
                TRIM_DO: rdata <= {10'd0, trim[1]};
                TRIM_EE: rdata <= {10'd0, trim[2]};
                TRIM_EO: rdata <= {10'd0, trim[3]};
                LOOP: rdata <= {8'd0, ki, kp};
                FREQ: rdata <= frequency;
                ERRORS: rdata <= errors;
                WORDS: rdata <= words;
                default: rdata <= '0;
            endcase
        end
    end

endmodule
