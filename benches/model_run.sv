// ==============================================================================
// model_run.sv   Model calibration and -20 dBm reading
// ==============================================================================

`timescale 1ns / 1ps

module model_run #(
    parameter real RESPONSIVITY     = 0.16,
    parameter real EXPANSION        = 0.0,
    parameter real CORE_ZERO        = 0.0,
    parameter real TRIM_STEP        = 71e-6,
    parameter real CAL_SHIFT        = -0.5,
    parameter real GAIN_MEASURE     = 1.0,
    parameter real GAIN_CALIBRATE   = 31.6,
    parameter real OFFSET_MEASURE   = 0.0,
    parameter real OFFSET_CALIBRATE = 0.0,
    parameter real TAU_MEASURE_NS   = 4.0,
    parameter real TAU_CALIBRATE_NS = 135.0,
    parameter real COMMON_MODE      = 0.36,
    parameter real COMP_OFFSET      = 0.0,
    parameter real VDD              = 1.2,
    parameter real READ_DBM         = -20.0
);

    localparam real PERIOD_NS  = 100.0;
    localparam real START_NS   = 250.0;
    localparam int  CYCLE_LIMIT = 64;

    real        rf_dbm = -200.0;
    real        outp, outn;
    logic       clk = 1'b0;
    logic       start = 1'b0;
    logic       done;
    logic [5:0] code;
    real        zero, reading;
    int         cycles = 0;

    valdetect #(
        .RESPONSIVITY     (RESPONSIVITY),
        .EXPANSION        (EXPANSION),
        .CORE_ZERO        (CORE_ZERO),
        .TRIM_STEP        (TRIM_STEP),
        .CAL_SHIFT        (CAL_SHIFT),
        .GAIN_MEASURE     (GAIN_MEASURE),
        .GAIN_CALIBRATE   (GAIN_CALIBRATE),
        .OFFSET_MEASURE   (OFFSET_MEASURE),
        .OFFSET_CALIBRATE (OFFSET_CALIBRATE),
        .TAU_MEASURE_NS   (TAU_MEASURE_NS),
        .TAU_CALIBRATE_NS (TAU_CALIBRATE_NS),
        .COMMON_MODE      (COMMON_MODE),
        .COMP_OFFSET      (COMP_OFFSET)
    ) dut (
        .rf_dbm (rf_dbm),
        .vdd    (VDD),
        .vss    (0.0),
        .ibias  (10e-6),
        .clk    (clk),
        .start  (start),
        .outp   (outp),
        .outn   (outn),
        .done   (done),
        .code   (code)
    );

    initial begin
        #(PERIOD_NS / 2);
        forever #(PERIOD_NS / 2) clk = ~clk;
    end

    always @(posedge clk) begin
        if (start === 1'b1 && done !== 1'b1) cycles++;
    end

    // ---------------------------------------------------------------------------
    // Calibration with RF off, then the reading
    // ---------------------------------------------------------------------------

    // The reading waits 30 time constants at measurement gain, where the
    // transistor bench reads the end of a 30 ns burst; both are settled far
    // below the model's 0.5 dB budget.
    initial begin
        #(START_NS);
        start = 1'b1;

        fork
            wait (done === 1'b1);
            #(CYCLE_LIMIT * PERIOD_NS * 2);
        join_any
        if (done !== 1'b1) begin
            $display("error: done did not rise");
            $fatal(1);
        end

        #(30 * TAU_MEASURE_NS);
        zero = outp - outn;
        rf_dbm = READ_DBM;
        #(30 * TAU_MEASURE_NS);
        reading = outp - outn;

        $display("model_code %0d", code);
        $display("model_cycles %0d", cycles);
        $display("model_zero %.9e", zero);
        $display("model_out %.9e", reading);
        $finish;
    end

endmodule
