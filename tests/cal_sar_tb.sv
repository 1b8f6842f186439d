// ==============================================================================
// cal_sar_tb.sv   Self-checking testbench of the trim search and channel
// ==============================================================================

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real        PERIOD_NS       = 100.0;
    localparam int         CYCLE_LIMIT     = 64;
    localparam int         EXPECTED_CYCLES = 57;
    localparam logic [5:0] MID_CODE        = 6'b100000;

    localparam real        TRIM_STEP       = 71.3e-6;   // V per code, typical corner
    localparam int         CHANNELS        = 22;        // channel 0 is dut
    localparam real        EARLY_ZERO      = -6.3;      // trim steps

    // ---------------------------------------------------------------------------
    // Channel cases
    // ---------------------------------------------------------------------------

    // Offsets sit at least 0.2 of a step from a rounding boundary, so the
    // amplifier's settling before each strobe cannot tip a decision.
    function automatic real zero_steps(input int index);
        case (index)
            // inside the trim range
            0:       return    9.3;
            1:       return  -31.3;
            2:       return  -30.8;
            3:       return  -20.6;
            4:       return  -12.3;
            5:       return   -0.3;
            6:       return    0.4;
            7:       return    5.7;
            8:       return   17.2;
            9:       return   26.6;
            10:      return   32.3;
            11:      return  -10.1;

            // beyond it
            12:      return   33.0;
            13:      return   45.0;
            14:      return  -32.2;
            15:      return  -50.0;
            16:      return  200.0;
            17:      return -200.0;

            // with a comparator offset
            18:      return    3.2;
            19:      return  -14.7;
            20:      return   21.4;
            21:      return  -25.1;
            default: return    0.0;
        endcase
    endfunction

    function automatic real amplifier_offset(input int index);
        return (index == 11) ? 0.2e-3 : 0.0;
    endfunction

    function automatic real comparator_offset(input int index);
        case (index)
            18:      return  1.0e-3;
            19:      return -1.0e-3;
            20:      return  2.0e-3;
            21:      return -2.0e-3;
            default: return  0.0;
        endcase
    endfunction

    // ---------------------------------------------------------------------------
    // Clock and stimulus
    // ---------------------------------------------------------------------------

    logic clk = 1'b0;
    logic clock_enable = 1'b1;
    logic start = 1'b0;
    logic early_start = 1'b1;
    logic logic_start = 1'b0;
    logic logic_comp = 1'b0;

    always #(PERIOD_NS / 2) if (clock_enable) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Results and expectations
    // ---------------------------------------------------------------------------

    int failures = 0;
    int reset_unknowns = 0;
    int threshold = 0;
    int strobe_count = 0;

    wire  [5:0] codes   [CHANNELS];
    wire        dones   [CHANNELS];
    wire        cals    [CHANNELS];
    wire        strobes [CHANNELS];
    real        outp    [CHANNELS];
    real        outn    [CHANNELS];
    int         cycles  [CHANNELS];
    bit         saw_idle[CHANNELS];
    logic [5:0] found   [CHANNELS];

    int         ideal   [CHANNELS];
    bit         in_range[CHANNELS];
    real        step    [CHANNELS];
    real        gain    [CHANNELS];
    real        trip    [CHANNELS];

    logic [5:0] logic_code;
    logic       logic_done, logic_cal, logic_strobe;

    real        early_outp, early_outn;
    logic [5:0] early_code;
    logic       early_done;
    int         early_cycles = 0;
    int         early_unknowns = 0;
    bit         early_checked = 1'b0;

    // ---------------------------------------------------------------------------
    // Channel model instances
    // ---------------------------------------------------------------------------

    valdetect #(
        .CORE_ZERO        (zero_steps(0) * TRIM_STEP),
        .TRIM_STEP        (TRIM_STEP),
        .OFFSET_MEASURE   (amplifier_offset(0)),
        .OFFSET_CALIBRATE (amplifier_offset(0)),
        .COMP_OFFSET      (comparator_offset(0))
    ) dut (
        .rf_dbm (-200.0),
        .vdd    (1.2),
        .vss    (0.0),
        .ibias  (10e-6),
        .clk    (clk),
        .start  (start),
        .outp   (outp[0]),
        .outn   (outn[0]),
        .done   (dones[0]),
        .code   (codes[0])
    );

    assign cals[0]    = dut.sar.cal;
    assign strobes[0] = dut.sar.strobe;

    initial expect_channel(0, dut.CORE_ZERO, dut.TRIM_STEP, dut.OFFSET_MEASURE,
                           dut.GAIN_MEASURE, dut.COMP_OFFSET);

    for (genvar i = 1; i < CHANNELS; i++) begin : sweep
        valdetect #(
            .CORE_ZERO        (zero_steps(i) * TRIM_STEP),
            .TRIM_STEP        (TRIM_STEP),
            .OFFSET_MEASURE   (amplifier_offset(i)),
            .OFFSET_CALIBRATE (amplifier_offset(i)),
            .COMP_OFFSET      (comparator_offset(i))
        ) channel (
            .rf_dbm (-200.0),
            .vdd    (1.2),
            .vss    (0.0),
            .ibias  (10e-6),
            .clk    (clk),
            .start  (start),
            .outp   (outp[i]),
            .outn   (outn[i]),
            .done   (dones[i]),
            .code   (codes[i])
        );

        assign cals[i]    = channel.sar.cal;
        assign strobes[i] = channel.sar.strobe;

        initial expect_channel(i, channel.CORE_ZERO, channel.TRIM_STEP, channel.OFFSET_MEASURE,
                               channel.GAIN_MEASURE, channel.COMP_OFFSET);
    end

    for (genvar i = 0; i < CHANNELS; i++) begin : watch
        always @(posedge clk) begin
            if (start === 1'b1 && dones[i] !== 1'b1) cycles[i]++;
            #1;
            if (idle_outputs(i)) saw_idle[i] = 1'b1;
        end
    end

    // ---------------------------------------------------------------------------
    // Channel with start high from power-up
    // ---------------------------------------------------------------------------

    valdetect #(
        .CORE_ZERO (EARLY_ZERO * TRIM_STEP),
        .TRIM_STEP (TRIM_STEP)
    ) early (
        .rf_dbm (-200.0),
        .vdd    (1.2),
        .vss    (0.0),
        .ibias  (10e-6),
        .clk    (clk),
        .start  (early_start),
        .outp   (early_outp),
        .outn   (early_outn),
        .done   (early_done),
        .code   (early_code)
    );

    always @(posedge clk) if (early_done !== 1'b1) early_cycles++;

    always @(negedge clk) begin
        if ($realtime >= 2 * PERIOD_NS
                && (unknown_bits({early_code, early_done, early.sar.cal, early.sar.strobe}) != 0
                    || is_nan(early_outp) || is_nan(early_outn))) begin
            if (early_unknowns == 0)
                $display("FAIL at %0.1f ns: early channel output unknown (code=%b done=%b)",
                         $realtime, early_code, early_done);
            early_unknowns++;
        end
    end

    // ---------------------------------------------------------------------------
    // Channel read at two powers after its calibration
    // ---------------------------------------------------------------------------

    real        reading_dbm = -200.0;
    logic       reading_start = 1'b0;
    real        reading_outp, reading_outn;
    logic [5:0] reading_code;
    logic       reading_done;
    bit         reading_checked = 1'b0;

    valdetect reading (
        .rf_dbm (reading_dbm),
        .vdd    (1.2),
        .vss    (0.0),
        .ibias  (10e-6),
        .clk    (clk),
        .start  (reading_start),
        .outp   (reading_outp),
        .outn   (reading_outn),
        .done   (reading_done),
        .code   (reading_code)
    );

    // ---------------------------------------------------------------------------
    // Logic alone, ideal comparator
    // ---------------------------------------------------------------------------

    cal_sar logic_only (
        .clk    (clk),
        .start  (logic_start),
        .comp   (logic_comp),
        .code   (logic_code),
        .done   (logic_done),
        .cal    (logic_cal),
        .strobe (logic_strobe)
    );

    // outp - outn is taken as (code - threshold - 0.5) LSB, so comp = 1 above
    // the threshold and the search must end at code = threshold. The decision
    // is latched 3 ns after the strobe edge, as the StrongARM and its SR latch do.
    always @(posedge logic_strobe) begin
        strobe_count <= strobe_count + 1;
        logic_comp <= #3 (int'(logic_code) > threshold);
    end

    // ---------------------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------------------

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    function automatic int unknown_bits(input logic [8:0] bits);
        int count = 0;
        foreach (bits[index])
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
        return count;
    endfunction

    // the code that brings the output at measurement gain nearest to zero
    function automatic int ideal_code(input real core_zero, input real trim_step,
                                      input real offset, input real gain_measure);
        real level, best;
        ideal_code = 0;
        best = 1.0e30;
        for (int trial = 0; trial < 64; trial++) begin
            level = gain_measure * (core_zero + offset + trim_step * (trial - 32));
            if (level < 0.0) level = -level;
            if (level < best) begin
                best = level;
                ideal_code = trial;
            end
        end
    endfunction

    function automatic void expect_channel(input int index, input real core_zero,
                                           input real trim_step, input real offset,
                                           input real gain_measure, input real comp_offset);
        real unbounded;
        unbounded       = 32.0 - (core_zero + offset) / trim_step;
        ideal[index]    = ideal_code(core_zero, trim_step, offset, gain_measure);
        in_range[index] = unbounded >= -0.5 && unbounded <= 63.5;
        step[index]     = trim_step;
        gain[index]     = gain_measure;
        trip[index]     = comp_offset;
    endfunction

    function automatic bit idle_outputs(input int index);
        return codes[index] === MID_CODE && dones[index] === 1'b0
            && cals[index] === 1'b0 && strobes[index] === 1'b0;
    endfunction

    function automatic bit all_done();
        foreach (dones[index])
            if (dones[index] !== 1'b1) return 1'b0;
        return 1'b1;
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Logic alone: search against a threshold
    // ---------------------------------------------------------------------------

    task automatic check_logic_idle(input string when);
        check(logic_code === MID_CODE && logic_cal === 1'b0 && logic_done === 1'b0
              && logic_strobe === 1'b0,
              $sformatf("logic alone: idle outputs %s (code=%b cal=%b done=%b strobe=%b)",
                        when, logic_code, logic_cal, logic_done, logic_strobe));
    endtask

    task automatic calibrate(input int target);
        realtime start_time, done_time;
        int count;
        logic [5:0] expected;

        expected = (target < 0) ? 6'd0 : target[5:0];
        threshold = target;
        strobe_count = 0;
        @(negedge clk);
        #13;
        logic_start = 1'b1;
        start_time = $realtime;

        fork
            begin
                @(posedge logic_done);
                done_time = $realtime;
            end
            begin
                repeat (CYCLE_LIMIT + 8) @(posedge clk);
                done_time = -1.0;
            end
        join_any
        disable fork;

        if (done_time < 0) begin
            check(1'b0, $sformatf("threshold %0d: done never rose", target));
        end else begin
            count = int'((done_time - start_time) / PERIOD_NS + 0.5);
            check(count == EXPECTED_CYCLES,
                  $sformatf("threshold %0d: %0d cycles to done", target, count));
            check(count <= CYCLE_LIMIT,
                  $sformatf("threshold %0d: over the cycle limit", target));
            check(logic_code == expected,
                  $sformatf("threshold %0d: found code %0d", target, logic_code));
            check(logic_cal === 1'b0, "logic alone: cal still high with done");
            check(strobe_count == 6,
                  $sformatf("threshold %0d: %0d strobes", target, strobe_count));
            $display("threshold %2d  code %2d  cycles %0d", target, logic_code, count);
        end

        // done and the code hold while start stays high
        repeat (10) @(posedge clk);
        #1;
        check(logic_done === 1'b1 && logic_code == expected && logic_cal === 1'b0
              && logic_strobe === 1'b0,
              "logic alone: result held while start is high");

        logic_start = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check_logic_idle("after start fell");
    endtask

    // ---------------------------------------------------------------------------
    // Channel model: calibration steps
    // ---------------------------------------------------------------------------

    task automatic raise_start();
        @(negedge clk);
        #13;
        foreach (cycles[index]) cycles[index] = 0;
        start = 1'b1;
    endtask

    // Start falls at a negative edge and rises again low_cycles periods later.
    task automatic drop_start(input int low_cycles, input string name);
        @(negedge clk);
        #13;
        foreach (saw_idle[index]) saw_idle[index] = 1'b0;
        start = 1'b0;
        repeat (low_cycles) @(negedge clk);
        #13;
        foreach (cycles[index]) cycles[index] = 0;
        start = 1'b1;

        repeat (3) @(posedge clk);
        #2;
        foreach (saw_idle[index])
            check(saw_idle[index], $sformatf("%s: channel %0d never went idle", name, index));
    endtask

    // The clock is held at its level for pause_ns from just after the edge.
    task automatic stop_clock(input bit high, input realtime pause_ns);
        if (high) @(posedge clk);
        else      @(negedge clk);
        #1;
        clock_enable = 1'b0;
        #(pause_ns);
        clock_enable = 1'b1;
    endtask

    task automatic finish_calibration(input string name);
        int waited = 0;
        int code;
        real residual;

        while (!all_done() && waited < CYCLE_LIMIT + 8) begin
            @(posedge clk);
            waited++;
        end
        #(30 * dut.TAU_MEASURE_NS);

        foreach (codes[index]) begin
            found[index] = codes[index];
            if (dones[index] !== 1'b1) begin
                check(1'b0, $sformatf("%s: channel %0d done never rose", name, index));
                continue;
            end

            residual = (outp[index] - outn[index]) / gain[index] / step[index];
            check(cycles[index] <= CYCLE_LIMIT,
                  $sformatf("%s: channel %0d over the cycle limit", name, index));
            check(cycles[index] == EXPECTED_CYCLES,
                  $sformatf("%s: channel %0d took %0d cycles", name, index, cycles[index]));
            check(cals[index] === 1'b0 && strobes[index] === 1'b0,
                  $sformatf("%s: channel %0d cal or strobe high with done", name, index));
            code = codes[index];
            if (in_range[index]) begin
                check(code >= ideal[index] - 1 && code <= ideal[index] + 1,
                      $sformatf("%s: channel %0d code %0d, ideal %0d",
                                name, index, codes[index], ideal[index]));
                if (trip[index] == 0.0)
                    check(residual >= -0.5 && residual <= 0.5,
                          $sformatf("%s: channel %0d residual %.3f steps",
                                    name, index, residual));
            end else begin
                check(codes[index] == ideal[index],
                      $sformatf("%s: channel %0d code %0d, not railed at %0d",
                                name, index, codes[index], ideal[index]));
            end

            $display("%-22s channel %2d  zero %+7.1f  trip %+4.1f mV  ideal %2d  code %2d  residual %+8.3f  cycles %0d",
                     name, index, zero_steps(index), 1e3 * trip[index], ideal[index],
                     codes[index], residual, cycles[index]);
        end
    endtask

    task automatic release_start(input string name);
        repeat (10) @(posedge clk);
        #1;
        foreach (codes[index])
            check(dones[index] === 1'b1 && codes[index] === found[index]
                  && cals[index] === 1'b0 && strobes[index] === 1'b0,
                  $sformatf("%s: channel %0d result not held while start is high", name, index));

        start = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        foreach (codes[index])
            check(idle_outputs(index),
                  $sformatf("%s: channel %0d not idle after start fell", name, index));
    endtask

    // ---------------------------------------------------------------------------
    // Start high from power-up
    // ---------------------------------------------------------------------------

    initial begin
        real residual;
        int  expected, code;

        expected = ideal_code(early.CORE_ZERO, early.TRIM_STEP, early.OFFSET_MEASURE,
                              early.GAIN_MEASURE);
        wait (early_done === 1'b1 || early_cycles > CYCLE_LIMIT + 8);
        #(30 * early.TAU_MEASURE_NS);

        code = early_code;
        residual = (early_outp - early_outn) / early.GAIN_MEASURE / early.TRIM_STEP;
        check(early_done === 1'b1, "early channel: done never rose");
        check(early_cycles <= CYCLE_LIMIT,
              $sformatf("early channel: %0d cycles to done", early_cycles));
        check(code >= expected - 1 && code <= expected + 1,
              $sformatf("early channel: code %0d, ideal %0d", early_code, expected));
        check(residual >= -0.5 && residual <= 0.5,
              $sformatf("early channel: residual %.3f steps", residual));
        $display("start high from power-up  zero %+7.1f  ideal %2d  code %2d  residual %+8.3f  cycles %0d",
                 EARLY_ZERO, expected, early_code, residual, early_cycles);
        early_checked = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Square law of the channel read after calibration
    // ---------------------------------------------------------------------------

    // 10 dB more power must give ten times the response above the zero, times
    // the model's own expansion term.
    function automatic real response_ratio(input real low_dbm, input real high_dbm,
                                           input real expansion);
        real low, high;
        low  = 10.0 ** (low_dbm / 10.0);
        high = 10.0 ** (high_dbm / 10.0);
        return (high * (1.0 + expansion * high)) / (low * (1.0 + expansion * low));
    endfunction

    initial begin
        real zero, low, high, expected;

        #(2 * PERIOD_NS + 13);
        reading_start = 1'b1;
        wait (reading_done === 1'b1 || $realtime > (CYCLE_LIMIT + 10) * PERIOD_NS);
        check(reading_done === 1'b1, "read channel: done never rose");
        #(30 * reading.TAU_MEASURE_NS);
        zero = reading_outp - reading_outn;

        reading_dbm = -30.0;
        #(30 * reading.TAU_MEASURE_NS);
        low = reading_outp - reading_outn - zero;
        reading_dbm = -20.0;
        #(30 * reading.TAU_MEASURE_NS);
        high = reading_outp - reading_outn - zero;
        reading_dbm = -200.0;

        expected = response_ratio(-30.0, -20.0, reading.EXPANSION);
        check(low > 0.0 && high / low > 0.99 * expected && high / low < 1.01 * expected,
              $sformatf("read channel: -20 over -30 dBm response %.4f, square law %.4f",
                        (low > 0.0) ? high / low : 0.0, expected));
        $display("read after calibration  code %2d  -30 dBm %.4f mV  -20 dBm %.4f mV  ratio %.4f  square law %.4f",
                 reading_code, 1e3 * low, 1e3 * high, (low > 0.0) ? high / low : 0.0, expected);
        reading_checked = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    initial begin
        // no reset pin: start held low must bring every output to a known level
        #(2 * PERIOD_NS);
        foreach (codes[index]) begin
            reset_unknowns += unknown_bits({codes[index], dones[index], cals[index], strobes[index]});
            reset_unknowns += is_nan(outp[index]) + is_nan(outn[index]);
            check(idle_outputs(index), $sformatf("channel %0d not idle after reset", index));
        end
        reset_unknowns += unknown_bits({logic_code, logic_done, logic_cal, logic_strobe});
        check_logic_idle("after reset");

        // logic alone
        calibrate(37);
        calibrate(0);
        calibrate(63);
        calibrate(31);
        calibrate(32);
        calibrate(-1);     // comparator always high
        calibrate(21);

        logic_start = 1'b1;
        threshold = 10;
        repeat (20) @(posedge clk);
        #1;
        check(logic_cal === 1'b1, "logic alone: cal low during the search");
        logic_start = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check_logic_idle("after an aborted search");

        force logic_only.state = 2'd3;
        @(posedge clk);
        #1;
        release logic_only.state;
        repeat (2) @(posedge clk);
        #1;
        check_logic_idle("after an unused state");

        // channel model, every offset
        raise_start();
        finish_calibration("calibration");
        release_start("calibration");

        // start dropped in a settling cycle, then over a decision
        raise_start();
        repeat (30) @(posedge clk);
        drop_start(1, "one-cycle drop");
        finish_calibration("one-cycle drop");
        release_start("one-cycle drop");

        raise_start();
        repeat (18) @(posedge clk);
        drop_start(2, "two-cycle drop");
        finish_calibration("two-cycle drop");
        release_start("two-cycle drop");

        // clock held low while settling, then held high with strobe up
        raise_start();
        repeat (24) @(posedge clk);
        stop_clock(1'b0, 5000.0);
        repeat (13) @(posedge clk);
        stop_clock(1'b1, 3000.0);
        check(strobes[0] === 1'b1, "clock stop missed the strobe cycle");
        finish_calibration("clock stopped");
        release_start("clock stopped");

        wait (early_checked);
        wait (reading_checked);
        check(early_unknowns == 0,
              $sformatf("early channel: unknown outputs at %0d clock edges", early_unknowns));

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("logic bench complete");
        $finish;
    end

endmodule
