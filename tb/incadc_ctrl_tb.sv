// Controller testbench with the ideal loop

`timescale 1ns / 1ps

module incadc_ctrl_tb;

    localparam real K1 = 0.125;
    localparam real K2 = 0.4;
    localparam real R = 2.4;
    localparam real HALF_PERIOD = 31.25;
    localparam int  SCALE_LATENCY = 13;
    localparam int  SCALERS = 16;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fast = 1'b0;
    logic        v = 1'bx;
    logic        ready = 1'b0;
    logic        rst_int;
    logic        cal;
    logic        frc;
    logic        valid;
    logic [11:0] code;
    logic        ch;

    incadc_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .fast(fast),
        .v(v),
        .ready(ready),
        .rst_int(rst_int),
        .cal(cal),
        .frc(frc),
        .valid(valid),
        .code(code),
        .ch(ch)
    );

    always #(HALF_PERIOD) clk = ~clk;

    int  failures = 0;
    int  unknown_outputs = 0;
    bit  watch_unknown = 1'b0;
    bit  model_on = 1'b0;
    bit  stuck = 1'b0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL  t = %0t: %s", $realtime, message);
    endtask

    // Ideal loop state
    real u = 0.0;
    real x1 = 0.0;
    real x2 = 0.0;
    real x1_peak = 0.0;
    real x2_peak = 0.0;

    // Conversion bookkeeping
    longint cycle = 0;
    bit     bits[$];
    bit     in_conversion = 1'b0;
    int     conversion_cycle = 0;
    int     conversion_n = 256;
    bit     conversion_cal = 1'b0;
    bit     check_pending = 1'b0;
    bit     expect_valid = 1'b0;
    int     expected_code = 0;
    longint offset_five_d = 0;
    bit     offset_exists = 1'b0;
    longint last_valid_cycle = -1;
    int     expected_spacing = 0;
    longint last_frc_cycle = -1;
    longint last_end_cycle = -1;
    int     spacing_checks = 0;
    int     stop_cycles = 0;
    int     conversion_stops = 0;
    int     calibrations = 0;
    int     check_delay = 0;
    event   conversion_done;

    // Chopper bookkeeping
    logic [3:0] ch_history = 4'b0000;
    int     ch_count = -1;
    int     ch_last = 0;
    bit     started = 1'b0;
    bit     after_reset = 1'b1;
    bit     after_stop = 1'b0;
    int     last_n = 0;
    int     ch_checks = 0;
    int     ch_wait_checks = 0;
    int     starts = 0;
    int     starts_cal = 0;
    int     starts_after_reset = 0;
    int     starts_after_stop = 0;
    int     starts_after_mode = 0;

    function automatic longint floor_div(input longint a, input longint b);
        longint q;
        q = a / b;
        if ((a % b != 0) && ((a < 0) != (b < 0))) q = q - 1;
        return q;
    endfunction

    // Decode a bitstream with D = sum (N - 1 - j + r) v[j], kept as 5D
    function automatic longint five_d_of(input int n);
        longint sum;
        sum = 0;
        foreach (bits[j]) sum += (5 * (n - 1 - j) + 12) * (bits[j] ? 1 : -1);
        return sum;
    endfunction

    function automatic int code_of(input longint difference, input int n);
        longint den;
        longint value;
        den = 5 * n * (n - 1) / 2;
        value = floor_div(4096 * difference + den, 2 * den);
        if (value > 2047) value = 2047;
        if (value < -2048) value = -2048;
        return int'(value);
    endfunction

    // Step the loop and collect decisions at every controller edge
    always @(posedge clk) begin
        real decision;
        real input_level;
        longint five_d;
        cycle++;
        if (model_on) begin
            if (frc) begin
                bits.delete();
                in_conversion = 1'b1;
                conversion_cycle = 0;
                conversion_n = fast ? 32 : 256;
                conversion_cal = cal;
                if (cal) calibrations++;
                if (last_end_cycle >= 0 && cycle - 1 - last_end_cycle != 4)
                    fail($sformatf("frc %0d cycles after the conversion end, 4 expected",
                                   cycle - 1 - last_end_cycle));
            end
            if (rst_int) begin
                x1 = 0.0;
                x2 = 0.0;
            end else begin
                decision = v ? 1.0 : -1.0;
                input_level = cal ? 0.0 : u;
                x2 = x2 + K2 * x1 - R * K1 * K2 * decision;
                x1 = x1 + K1 * (input_level - decision);
                if (!stuck && input_level <= 0.75 && input_level >= -0.75) begin
                    if (x1 > x1_peak) x1_peak = x1;
                    if (-x1 > x1_peak) x1_peak = -x1;
                    if (x2 > x2_peak) x2_peak = x2;
                    if (-x2 > x2_peak) x2_peak = -x2;
                end
                bits.push_back(v);
            end
            if (in_conversion) begin
                if (rst_int) stop_cycles++;
                conversion_cycle++;
                if (conversion_cycle == conversion_n) begin
                    in_conversion = 1'b0;
                    last_end_cycle = cycle;
                    expected_spacing += conversion_n + 4;
                    five_d = five_d_of(conversion_n);
                    after_stop = bits.size() < conversion_n;
                    conversion_stops = stop_cycles;
                    if (!conversion_cal) begin
                        check_pending = 1'b1;
                        check_delay = SCALE_LATENCY;
                    end
                    if (conversion_cal) begin
                        expect_valid = 1'b0;
                        offset_exists = bits.size() == conversion_n;
                        offset_five_d = five_d;
                    end else begin
                        expect_valid = offset_exists;
                        if (bits.size() < conversion_n)
                            expected_code = bits[bits.size() - 1] ? 2047 : -2048;
                        else
                            expected_code = code_of(five_d - offset_five_d, conversion_n);
                    end
                    -> conversion_done;
                end
            end
        end
    end

    // Drive the decision and check the outputs between edges
    always @(negedge clk) begin
        if (model_on) v = (frc || stuck || x2 >= 0.0) ? 1'b1 : 1'b0;
        if (watch_unknown) begin
            if ($isunknown(rst_int)) unknown_outputs++;
            if ($isunknown(cal)) unknown_outputs++;
            if ($isunknown(frc)) unknown_outputs++;
            if ($isunknown(valid)) unknown_outputs++;
            if ($isunknown(code)) unknown_outputs++;
            if ($isunknown(ch)) unknown_outputs++;
        end
        if (model_on && rst_n) begin
            if (frc && rst_int) fail("frc while rst_int is high");
            if (frc) last_frc_cycle = cycle;
            if (check_pending && check_delay > 0) begin
                check_delay--;
                if (valid) fail("valid before the scaling latency");
            end else if (check_pending) begin
                check_pending = 1'b0;
                if (valid !== expect_valid)
                    fail($sformatf("valid = %b %0d cycles after the conversion end, %b expected",
                                   valid, SCALE_LATENCY, expect_valid));
                if (valid && $signed(code) != expected_code)
                    fail($sformatf("code %0d, decoder gives %0d", $signed(code), expected_code));
                if (valid) begin
                    if (last_valid_cycle >= 0) begin
                        spacing_checks++;
                        if (cycle - last_valid_cycle != expected_spacing)
                            fail($sformatf("valid spacing %0d cycles, %0d expected",
                                           cycle - last_valid_cycle, expected_spacing));
                    end
                    last_valid_cycle = cycle;
                    expected_spacing = 0;
                end
            end else if (valid) begin
                fail("valid outside its cycle after a conversion end");
            end
        end
        if (model_on && rst_n) check_chopper();
    end

    // Check ch at every controller cycle. It is 0 while the controller waits
    // on ready and follows bit 1 of the conversion's count, which is 4 at frc.
    task automatic check_chopper();
        if (cal || frc) started = 1'b1;
        if (!started) begin
            ch_wait_checks++;
            if (ch !== 1'b0) fail("ch high while waiting on ready");
        end
        if (frc) begin
            starts++;
            if (cal) starts_cal++;
            if (after_reset) starts_after_reset++;
            if (after_stop) starts_after_stop++;
            if (last_n != 0 && last_n != (fast ? 32 : 256)) starts_after_mode++;
            last_n = fast ? 32 : 256;
            after_reset = 1'b0;
            if (ch_history !== 4'b0011 || ch !== 1'b0)
                fail($sformatf("ch %b%b over the first five cycles, 00110 expected", ch_history, ch));
            ch_count = 4;
            ch_last = fast ? 35 : 259;
            ch_checks++;
        end else if (ch_count >= 0) begin
            ch_count++;
            ch_checks++;
            if (ch !== ch_count[1])
                fail($sformatf("ch = %b at count %0d", ch, ch_count));
            if (ch_count == ch_last) ch_count = -1;
        end
        ch_history = {ch_history[2:0], ch};
    endtask

    // Run one conversion at a constant input level (units of VREF). The
    // level is set just after a conversion ends, and the code arrives
    // SCALE_LATENCY cycles after the next end.
    task automatic run_conversion(input real level, output int result);
        @(conversion_done);
        @(negedge clk);
        u = level;
        stop_cycles = 0;
        @(conversion_done);
        do @(negedge clk); while (!valid);
        result = $signed(code);
    endtask

    // Convert and compare with the ideal code
    task automatic convert(input real level, input int tolerance);
        int result;
        int ideal;
        int error;
        run_conversion(level, result);
        ideal = $rtoi($floor(level * 2048.0 + 0.5));
        if (ideal > 2047) ideal = 2047;
        if (ideal < -2048) ideal = -2048;
        error = result - ideal;
        $display("%s u = %6.3f VREF: code %5d, ideal %5d, error %3d",
                 fast ? "fast  " : "normal", level, result, ideal, error);
        if (error > tolerance || error < -tolerance)
            fail($sformatf("code %0d is %0d codes from ideal %0d", result, error, ideal));
    endtask

    // Change the mode pin inside a conversion. The change is made after the
    // frc cycle, so the running conversion keeps its mode and the next one
    // calibrates.
    task automatic set_mode(input bit value);
        do @(negedge clk); while (!frc);
        @(negedge clk);
        fast = value;
        $display("mode pin set to %s", value ? "fast" : "normal");
    endtask

    // Check the scaler at every value of its range, SCALERS values at a time,
    // on copies clocked by the testbench alone
    logic               scale_clk = 1'b0;
    logic               scale_rst_n = 1'b0;
    logic               scale_start = 1'b0;
    logic               scale_fast = 1'b0;
    logic        [18:0] scale_base = 19'd0;
    logic [SCALERS-1:0] scale_done;
    logic        [11:0] scale_code[SCALERS];

    for (genvar k = 0; k < SCALERS; k++) begin : scalers
        incadc_scale scaler (
            .clk(scale_clk),
            .rst_n(scale_rst_n),
            .start(scale_start),
            .fast(scale_fast),
            .value(scale_base + 19'(k)),
            .done(scale_done[k]),
            .code(scale_code[k])
        );
    end

    task automatic scale_tick();
        #0.5 scale_clk = 1'b1;
        #0.5 scale_clk = 1'b0;
    endtask

    task automatic scale_check(input bit mode);
        int n;
        int den;
        int mismatches;
        int expected;
        n = mode ? 32 : 256;
        den = 5 * n * (n - 1) / 2;
        mismatches = 0;
        scale_fast = mode;
        scale_rst_n = 1'b1;
        for (int base = 0; base <= 2 * den; base += SCALERS) begin
            scale_base = 19'(base);
            scale_start = 1'b1;
            scale_tick();
            scale_start = 1'b0;
            for (int step = 1; step <= SCALE_LATENCY; step++) begin
                if (scale_done !== '0) begin
                    mismatches++;
                    if (mismatches <= 5) fail($sformatf("scaler done %0d cycles after its start", step - 1));
                end
                scale_tick();
            end
            for (int k = 0; k < SCALERS && base + k <= 2 * den; k++) begin
                expected = code_of(base + k - den, n);
                if (scale_done[k] !== 1'b1 || $signed(scale_code[k]) != expected) begin
                    mismatches++;
                    if (mismatches <= 5)
                        fail($sformatf("scaling of %0d gives %0d (done %b), %0d expected",
                                       base + k - den, $signed(scale_code[k]), scale_done[k], expected));
                end
            end
        end
        scale_rst_n = 1'b0;
        $display("scaling checked at %0d values in %s mode, %0d mismatches",
                 2 * den + 1, mode ? "fast" : "normal", mismatches);
        if (mismatches > 5) failures += mismatches - 5;
    endtask

    // Convert an over-range level, which must stop early at full scale
    task automatic over_range(input real level);
        convert(level, 0);
        if (conversion_stops == 0) fail($sformatf("no over-range stop at %.3f VREF", level));
    endtask

    // Check the stop threshold. The ideal loop gives a longest run of 15 at
    // 0.808 VREF, which must convert, and 16 at 0.82 VREF, which must stop.
    task automatic run_limit(input int tolerance);
        int result;
        convert(0.808, tolerance);
        if (conversion_stops != 0) fail("over-range stop after a run of 15");
        run_conversion(0.82, result);
        $display("%s u =  0.820 VREF: code %5d, run of 16", fast ? "fast  " : "normal", result);
        if (conversion_stops == 0 || result != 2047) fail("no over-range stop after a run of 16");
    endtask

    // Sweep 41 levels across the +-0.75 VREF input range
    task automatic sweep(input int tolerance);
        for (int k = -20; k <= 20; k++) convert(0.74 * k / 20.0 + 0.0031, tolerance);
    endtask

    real levels[] = '{0.0, 0.25, -0.25, 0.5, -0.5, 0.75, -0.75};
    int  fast_tolerance = 32;
    longint ready_rise;
    longint cal_rise;

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // Assert reset asynchronously with the decision unknown
        #5 rst_n = 1'b0;
        #1 watch_unknown = 1'b1;
        if ($isunknown({rst_int, cal, frc, valid, code, ch}))
            fail("outputs unknown after the reset assertion");
        if (rst_int !== 1'b1 || cal !== 1'b0 || frc !== 1'b0 || valid !== 1'b0 || code !== 12'd0 || ch !== 1'b0)
            fail("wrong reset values");
        $display("reset asserted, outputs known");
        scale_check(1'b0);
        scale_check(1'b1);

        // Release reset and bring ready up with one glitch
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        v = 1'b1;
        model_on = 1'b1;
        repeat (10) @(negedge clk);
        ready = 1'b1;
        repeat (20) @(negedge clk);
        ready = 1'b0;
        @(negedge clk);
        ready = 1'b1;
        ready_rise = cycle;
        while (!cal) begin
            @(negedge clk);
            if (!rst_int) fail("rst_int low during the start-up wait");
        end
        cal_rise = cycle;
        $display("calibration starts %0d cycles after ready", cal_rise - ready_rise);
        if (cal_rise - ready_rise != 34) fail("start-up wait is not 2 + 32 cycles");

        // Normal mode
        convert(0.0, 1);
        foreach (levels[k]) convert(levels[k], 1);
        over_range(1.1);
        over_range(-1.1);
        convert(0.0, 0);
        sweep(1);
        run_limit(1);

        // Fast mode, after its own calibration
        set_mode(1'b1);
        convert(0.0, 0);
        foreach (levels[k]) convert(levels[k], fast_tolerance);
        over_range(1.1);
        over_range(-1.1);
        convert(0.0, 0);
        sweep(fast_tolerance);
        run_limit(fast_tolerance);

        // Back to normal mode
        set_mode(1'b0);
        convert(0.5, 1);
        convert(0.3, 1);

        // Calibrate with a stuck decision, which must stop and calibrate again
        set_mode(1'b1);
        do @(negedge clk); while (!(cal && frc));
        stuck = 1'b1;
        do @(negedge clk); while (!frc);
        stuck = 1'b0;
        if (!cal) fail("no second calibration after an over-range calibration");
        convert(0.25, fast_tolerance);

        // Reset in the middle of a conversion
        repeat (100) @(negedge clk);
        #7 rst_n = 1'b0;
        fast = 1'b0;
        #1;
        if (rst_int !== 1'b1 || cal !== 1'b0 || frc !== 1'b0 || valid !== 1'b0 || code !== 12'd0 || ch !== 1'b0)
            fail("outputs not reset by an asynchronous rst_n");
        model_on = 1'b0;
        in_conversion = 1'b0;
        check_pending = 1'b0;
        started = 1'b0;
        after_reset = 1'b1;
        after_stop = 1'b0;
        ch_count = -1;
        ch_history = 4'b0000;
        offset_exists = 1'b0;
        last_valid_cycle = -1;
        last_end_cycle = -1;
        expected_spacing = 0;
        x1 = 0.0;
        x2 = 0.0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        ready_rise = cycle;
        model_on = 1'b1;
        while (!cal) @(negedge clk);
        $display("restart: calibration %0d cycles after rst_n rises", cycle - ready_rise);
        if (cycle - ready_rise != 36) fail("restart wait is not 2 + 2 + 32 cycles");
        convert(-0.5, 1);

        $display("ch checked in %0d cycles and %0d waiting cycles, at %0d conversion starts:",
                 ch_checks, ch_wait_checks, starts);
        $display("  %0d calibrations, %0d after rst_n, %0d after a mode change, %0d after an over-range stop",
                 starts_cal, starts_after_reset, starts_after_mode, starts_after_stop);
        if (ch_wait_checks == 0 || starts_cal == 0 || starts_after_reset < 2 || starts_after_mode < 3
            || starts_after_stop == 0)
            fail("ch not checked in every kind of conversion start");
        $display("calibration conversions %0d", calibrations);
        if (calibrations != 6) fail("6 calibrations expected (start, three mode changes, one repeat, restart)");
        $display("spacing checks %0d, peak x1 %.3f VREF, peak x2 %.3f VREF within +-0.75 VREF",
                 spacing_checks, x1_peak, x2_peak);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // Stop a hung run
    initial begin
        #20ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
