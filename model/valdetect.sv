// ==============================================================================
// valdetect.sv   Real-number model of the detector channel
// ==============================================================================

`timescale 1ns / 1ps

// Defaults are the typical corner's, from the model bench at tt on the
// extracted core (signoff sim of model, 2026-12-24, 02:51), and the
// comparator delay from the comp bench at tt in the CI run of commit 1d14180.
// The model bench overrides every one but the delay with the figures of its
// own corner.
module valdetect #(
    parameter real RESPONSIVITY     = 1.4923,     // V/mW at det - rep
    parameter real EXPANSION        = 1.9135,     // 1/mW, square-law excess at the top
    parameter real CORE_ZERO        = 281.95e-6,  // V, det - rep at code 32, no RF
    parameter real TRIM_STEP        = 71.487e-6,  // V at det - rep per code
    parameter real CAL_SHIFT        = -0.51937,   // code steps added while cal is high
    parameter real GAIN_MEASURE     = 1.0284,
    parameter real GAIN_CALIBRATE   = 32.264,
    parameter real OFFSET_MEASURE   = 0.71e-9,    // V, amplifier input offset
    parameter real OFFSET_CALIBRATE = 1.58e-9,
    parameter real TAU_MEASURE_NS   = 4.149,
    parameter real TAU_CALIBRATE_NS = 117.35,
    parameter real COMMON_MODE      = 0.35654,    // V at outp and outn
    parameter real COMP_OFFSET      = -4.88e-6,   // V of outp - outn at the trip
    parameter real COMP_DELAY_NS    = 9.02
) (
    input  real        rf_dbm,
    input  real        vdd,
    input  real        vss,
    input  real        ibias,
    input  logic       clk,
    input  logic       start,
    output real        outp,
    output real        outn,
    output logic       done,
    output logic [5:0] code
);

    localparam real VDD_MIN       = 1.0;          // below this the channel is off
    localparam real IBIAS_MIN     = 5e-6;
    localparam real NO_RF_DBM     = -100.0;
    localparam real UPDATE_NS     = 1.0;

    logic cal, strobe, comp;
    logic powered;

    real power_mw, core, gain, offset;

    // initialised here so that no process sees a zero time constant at 0 ns
    real target     = 0.0;
    real state      = 0.0;
    real state_time = 0.0;
    real tau_ns     = TAU_MEASURE_NS;

    // ---------------------------------------------------------------------------
    // Calibration logic
    // ---------------------------------------------------------------------------

    cal_sar sar (
        .clk    (clk),
        .start  (start),
        .comp   (comp),
        .code   (code),
        .done   (done),
        .cal    (cal),
        .strobe (strobe)
    );

    // ---------------------------------------------------------------------------
    // Square law, offset and trim at det - rep
    // ---------------------------------------------------------------------------

    function automatic real dbm_to_mw(input real level_dbm);
        return (level_dbm <= NO_RF_DBM) ? 0.0 : 10.0 ** (level_dbm / 10.0);
    endfunction

    function automatic real core_output(input real power, input int trim, input logic calibrating);
        return RESPONSIVITY * power * (1.0 + EXPANSION * power)
             + CORE_ZERO + TRIM_STEP * (trim - 32 + (calibrating ? CAL_SHIFT : 0.0));
    endfunction

    // ---------------------------------------------------------------------------
    // Amplifier, first-order settling
    // ---------------------------------------------------------------------------

    // The differential output relaxes towards its target with the time
    // constant of the gain in use. It is kept as its value at state_time and
    // evaluated exactly at any later time, so the comparator reads it without
    // a time-step error.
    function automatic real output_at(input real time_ns);
        return target + (state - target) * $exp(-(time_ns - state_time) / tau_ns);
    endfunction

    assign powered = (vdd - vss >= VDD_MIN) && (ibias >= IBIAS_MIN);

    always @(rf_dbm, code, cal, powered) begin
        state      = output_at($realtime);
        state_time = $realtime;
        power_mw   = dbm_to_mw(rf_dbm);
        core       = core_output(power_mw, code, cal === 1'b1);
        gain       = (cal === 1'b1) ? GAIN_CALIBRATE   : GAIN_MEASURE;
        offset     = (cal === 1'b1) ? OFFSET_CALIBRATE : OFFSET_MEASURE;
        tau_ns     = (cal === 1'b1) ? TAU_CALIBRATE_NS : TAU_MEASURE_NS;
        target     = powered ? gain * (core + offset) : 0.0;
    end

    // outp and outn follow on a 1 ns grid for waveform viewers
    always begin
        outp = powered ? vss + COMMON_MODE + 0.5 * output_at($realtime) : vss;
        outn = powered ? vss + COMMON_MODE - 0.5 * output_at($realtime) : vss;
        #(UPDATE_NS);
    end

    // ---------------------------------------------------------------------------
    // StrongARM comparator
    // ---------------------------------------------------------------------------

    initial comp = 1'b0;

    always @(posedge strobe) begin
        comp <= #(COMP_DELAY_NS) powered && (output_at($realtime) > COMP_OFFSET);
    end

endmodule
