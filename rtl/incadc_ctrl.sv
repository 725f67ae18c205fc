// Incremental ADC controller

`timescale 1ns / 1ps

module incadc_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fast,
    input  logic        v,
    input  logic        ready,
    output logic        rst_int,
    output logic        cal,
    output logic        frc,
    output logic        valid,
    output logic [11:0] code,
    output logic        ch
);

    localparam logic [8:0] LAST_NORMAL = 9'd259;
    localparam logic [8:0] LAST_FAST = 9'd35;
    localparam logic [8:0] FIRST_INTEGRATION = 9'd4;
    localparam logic [4:0] RUN_LIMIT = 5'd16;

    // Release reset synchronously
    logic [1:0] reset_sync;
    logic       local_rst_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign local_rst_n = reset_sync[1];

    // Synchronise ready
    logic [1:0] ready_sync;

    always_ff @(posedge clk or negedge local_rst_n) begin
        if (!local_rst_n) ready_sync <= 2'b00;
        else ready_sync <= {ready_sync[0], ready};
    end

    // Sequencer and decimator state
    logic                waiting;
    logic        [4:0]   ready_count;
    logic        [8:0]   count;
    logic                mode_fast;
    logic signed [9:0]   acc1;
    logic signed [17:0]  acc2;
    logic        [4:0]   run;
    logic                last_v;
    logic                over;
    logic                over_high;
    logic signed [18:0]  offset;
    logic                offset_valid;
    logic                offset_fast;

    // Next accumulator values with this cycle's decision
    logic signed [9:0]  acc1_next;
    logic signed [17:0] acc2_next;
    logic signed [18:0] acc1_wide;
    logic signed [18:0] acc2_wide;
    logic signed [18:0] five_d;
    logic        [4:0]  run_next;
    logic               integrating;
    logic               last_cycle;
    logic               over_now;
    logic               over_final;
    logic               over_final_high;

    always_comb begin
        acc1_next = v ? acc1 + 10'sd1 : acc1 - 10'sd1;
        acc2_next = acc2 + acc1_next;
        acc1_wide = acc1_next;
        acc2_wide = acc2_next;
        five_d = acc2_wide * 19'sd5 + acc1_wide * 19'sd7;
    end

    assign integrating = !waiting && count >= FIRST_INTEGRATION && !over;
    assign last_cycle = !waiting && count == (mode_fast ? LAST_FAST : LAST_NORMAL);
    assign run_next = (count == FIRST_INTEGRATION || v != last_v) ? 5'd1 : run + 5'd1;
    assign over_now = integrating && run_next == RUN_LIMIT;
    assign over_final = over || over_now;
    assign over_final_high = over ? over_high : v;

    // Offset the calibrated value by den = 5 N (N - 1) / 2 and clamp it to
    // 0 .. 2 den, the range that the scaler takes. An over-range stop takes
    // the end of the range that its run points to.
    logic signed [19:0] difference;
    logic signed [20:0] shifted;
    logic        [18:0] span;
    logic        [18:0] scale_value;

    assign difference = five_d - offset;
    assign span = mode_fast ? 19'd4960 : 19'd326400;
    assign shifted = 21'(difference) + (mode_fast ? 21'sd2480 : 21'sd163200);
    assign scale_value = over_final ? (over_final_high ? span : 19'd0)
                       : shifted[20] ? 19'd0
                       : shifted[19:0] > {1'b0, span} ? span
                       : shifted[18:0];

    // Scale over the next conversion's first cycles
    incadc_scale scaler (
        .clk(clk),
        .rst_n(local_rst_n),
        .start(last_cycle && !cal),
        .fast(mode_fast),
        .value(scale_value),
        .done(valid),
        .code(code)
    );

    // Chopper state, bit 1 of the cycle count, so it is a register output
    // that is 0 through the start-up wait and at the start of every conversion
    assign ch = count[1];

    // Next conversion calibrates after start-up and after a mode change.
    // A calibration that hit the over-range stop is repeated.
    logic offset_valid_next;
    logic offset_fast_next;

    assign offset_valid_next = cal ? !over_final : offset_valid;
    assign offset_fast_next = cal ? mode_fast : offset_fast;

    // Sequence conversions
    always_ff @(posedge clk or negedge local_rst_n) begin
        if (!local_rst_n) begin
            waiting <= 1'b1;
            ready_count <= 5'd0;
            count <= 9'd0;
            mode_fast <= 1'b0;
            acc1 <= 10'sd0;
            acc2 <= 18'sd0;
            run <= 5'd0;
            last_v <= 1'b0;
            over <= 1'b0;
            over_high <= 1'b0;
            offset <= 19'sd0;
            offset_valid <= 1'b0;
            offset_fast <= 1'b0;
            rst_int <= 1'b1;
            cal <= 1'b0;
            frc <= 1'b0;
        end else if (waiting) begin
            if (!ready_sync[1]) begin
                ready_count <= 5'd0;
            end else if (ready_count == 5'd31) begin
                waiting <= 1'b0;
                count <= 9'd0;
                mode_fast <= fast;
                cal <= 1'b1;
            end else begin
                ready_count <= ready_count + 5'd1;
            end
        end else if (last_cycle) begin
            if (cal) begin
                offset <= five_d;
                offset_valid <= offset_valid_next;
                offset_fast <= mode_fast;
            end
            count <= 9'd0;
            mode_fast <= fast;
            cal <= !(offset_valid_next && offset_fast_next == fast);
            acc1 <= 10'sd0;
            acc2 <= 18'sd0;
            run <= 5'd0;
            over <= 1'b0;
            rst_int <= 1'b1;
            frc <= 1'b0;
        end else begin
            count <= count + 9'd1;
            if (integrating) begin
                acc1 <= acc1_next;
                acc2 <= acc2_next;
                run <= run_next;
                last_v <= v;
                if (over_now) begin
                    over <= 1'b1;
                    over_high <= v;
                end
            end
            rst_int <= count + 9'd1 < FIRST_INTEGRATION || over_now || over;
            frc <= count + 9'd1 == FIRST_INTEGRATION;
        end
    end

endmodule

// Scaler of the calibrated value, one quotient bit a cycle
//
// code = floor(x 2048 / den + 1/2) with den = 5 N (N - 1) / 2 rounds to
// nearest with ties upward (an exact tie cannot occur for either N). With
// value = x + den this is floor(numerator / divisor) - 2048, where numerator =
// 32 value + 1275 and divisor = 2550 for N = 256, or numerator = 256 value +
// 155 and divisor = 310 for N = 32. value spans 0 .. 2 den, so the quotient
// spans 0 .. 4096 in 13 bits and the top 11 bits of the numerator are below
// the divisor, which lets a restoring division start from them. The
// testbench checks every value of the range.

module incadc_scale (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fast,
    input  logic [18:0] value,
    output logic        done,
    output logic [11:0] code
);

    localparam logic [3:0] LAST_STEP = 4'd12;

    logic [23:0] numerator;
    logic        busy;
    logic        divide_fast;
    logic [3:0]  step;
    logic [11:0] remainder;
    logic [12:0] quotient;

    // Compute one restoring step
    logic [11:0] divisor;
    logic [12:0] partial;
    logic [13:0] trial;
    logic [12:0] quotient_next;

    assign numerator = fast ? {value[15:0], 8'd0} + 24'd155 : {value, 5'd0} + 24'd1275;
    assign divisor = divide_fast ? 12'd310 : 12'd2550;
    assign partial = {remainder, quotient[12]};
    assign trial = {1'b0, partial} - {2'b00, divisor};
    assign quotient_next = {quotient[11:0], !trial[13]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            divide_fast <= 1'b0;
            step <= 4'd0;
            remainder <= 12'd0;
            quotient <= 13'd0;
            done <= 1'b0;
            code <= 12'd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy <= 1'b1;
                divide_fast <= fast;
                step <= 4'd0;
                remainder <= {1'b0, numerator[23:13]};
                quotient <= numerator[12:0];
            end else if (busy) begin
                step <= step + 4'd1;
                remainder <= trial[13] ? partial[11:0] : trial[11:0];
                quotient <= quotient_next;
                if (step == LAST_STEP) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    code <= quotient_next[12] ? 12'h7ff : {!quotient_next[11], quotient_next[10:0]};
                end
            end
        end
    end

endmodule
