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
    output logic [11:0] code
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

    // Scale the calibrated value to 12 bits.
    // code = floor(x * 2048 / den + 1/2) with den = 5 N (N - 1) / 2, which
    // rounds to nearest with ties upward (an exact tie cannot occur for either
    // N). This is floor(num / d) with num = 32 x + 1275 and d = 2550 for
    // N = 256, or num = 256 x + 155 and d = 310 for N = 32. x is clamped a few
    // codes past full scale, an offset of K d keeps num positive, and
    // floor(num / d) = (num * m) >> k with m = ceil(2^k / d). That identity
    // was checked for every num of the clamped range.
    logic signed [19:0] difference;
    logic signed [19:0] clamped;
    logic        [23:0] numerator;
    logic        [45:0] product;
    logic signed [13:0] quotient;
    logic        [11:0] scaled;

    always_comb begin
        difference = five_d - offset;
        if (mode_fast) begin
            if (difference > 20'sd2490) clamped = 20'sd2490;
            else if (difference < -20'sd2490) clamped = -20'sd2490;
            else clamped = difference;
            numerator = 24'(32'(clamped) * 32'sd256 + 32'sd155 + 32'sd637670);
            product = 46'(numerator) * 46'd865921;
            quotient = 14'(product >> 28) - 14'sd2057;
        end else begin
            if (difference > 20'sd163300) clamped = 20'sd163300;
            else if (difference < -20'sd163300) clamped = -20'sd163300;
            else clamped = difference;
            numerator = 24'(32'(clamped) * 32'sd32 + 32'sd1275 + 32'sd5227500);
            product = 46'(numerator) * 46'd1684301;
            quotient = 14'(product >> 32) - 14'sd2050;
        end
        if (quotient > 14'sd2047) scaled = 12'h7ff;
        else if (quotient < -14'sd2048) scaled = 12'h800;
        else scaled = 12'(quotient);
    end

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
            valid <= 1'b0;
            code <= 12'd0;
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
            end else begin
                code <= over_final ? (over_final_high ? 12'h7ff : 12'h800) : scaled;
                valid <= 1'b1;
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
            valid <= 1'b0;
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
