// ==============================================================================
// cal_sar_tb.sv   Self-checking Icarus testbench of the trim search
// ==============================================================================

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int  CYCLE_LIMIT = 64;
    localparam int  EXPECTED_CYCLES = 57;

    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] code;
    logic       done, cal, strobe;

    int failures = 0;
    int reset_unknowns = 0;
    int threshold = 0;
    int strobe_count = 0;
    logic [8:0] outputs;

    cal_sar dut (
        .clk    (clk),
        .start  (start),
        .comp   (comp),
        .code   (code),
        .done   (done),
        .cal    (cal),
        .strobe (strobe)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Comparator model
    // -------------------------------------------------------------------------

    // outp - outn is taken as (code - threshold - 0.5) LSB, so comp = 1 above
    // the threshold and the search must end at code = threshold. The decision
    // is latched 3 ns after the strobe edge, as the StrongARM and its SR latch do.
    always @(posedge strobe) begin
        strobe_count <= strobe_count + 1;
        comp <= #3 (int'(code) > threshold);
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s (code=%b cal=%b done=%b strobe=%b)",
                     $realtime, what, code, cal, done, strobe);
        end
    endtask

    task automatic check_idle(input string when);
        check(code === 6'b100000 && cal === 1'b0 && done === 1'b0 && strobe === 1'b0,
              {"idle outputs ", when});
    endtask

    task automatic calibrate(input int target);
        realtime start_time, done_time;
        int cycles;
        logic [5:0] expected;

        expected = (target < 0) ? 6'd0 : target[5:0];
        threshold = target;
        strobe_count = 0;
        @(negedge clk);
        #13;
        start = 1'b1;
        start_time = $realtime;

        fork
            begin
                @(posedge done);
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
            cycles = int'((done_time - start_time) / PERIOD_NS + 0.5);
            check(cycles == EXPECTED_CYCLES,
                  $sformatf("threshold %0d: %0d cycles to done", target, cycles));
            check(cycles <= CYCLE_LIMIT,
                  $sformatf("threshold %0d: over the cycle limit", target));
            check(code == expected,
                  $sformatf("threshold %0d: found code %0d", target, code));
            check(cal === 1'b0, "cal still high with done");
            check(strobe_count == 6,
                  $sformatf("threshold %0d: %0d strobes", target, strobe_count));
            $display("threshold %2d  code %2d  cycles %0d", target, code, cycles);
        end

        // done and the code hold while start stays high
        repeat (10) @(posedge clk);
        #1;
        check(done === 1'b1 && code == expected && cal === 1'b0 && strobe === 1'b0,
              "result held while start is high");

        start = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check_idle("after start fell");
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // no reset pin: start held low must bring every output to a known level
        repeat (3) @(posedge clk);
        #1;
        outputs = {code, done, cal, strobe};
        foreach (outputs[index])
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) reset_unknowns++;
        check_idle("after reset");

        calibrate(37);
        calibrate(0);
        calibrate(63);
        calibrate(31);
        calibrate(32);
        calibrate(-1);     // comparator always high
        calibrate(21);

        // start dropped in the middle of a search
        threshold = 10;
        start = 1'b1;
        repeat (20) @(posedge clk);
        #1;
        check(cal === 1'b1, "cal high during the search");
        start = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check_idle("after an aborted search");

        // an unused state recovers to idle
        force dut.state = 2'd3;
        @(posedge clk);
        #1;
        release dut.state;
        repeat (2) @(posedge clk);
        #1;
        check_idle("after an unused state");

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        if (failures != 0 || reset_unknowns != 0)
            $fatal(1, "cal_sar_tb failed");
        $finish;
    end

endmodule
