// ==============================================================================
// cal_sar.sv   Successive-approximation search of the trim code
// ==============================================================================

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       start,
    input  logic       comp,
    output logic [5:0] code,
    output logic       done,
    output logic       cal,
    output logic       strobe
);

    // ---------------------------------------------------------------------------
    // States and timing
    // ---------------------------------------------------------------------------

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] RUN  = 2'd1;
    localparam logic [1:0] DONE = 2'd2;

    localparam logic [3:0] DECIDE_COUNT = 4'd8;    // eight settling cycles, then strobe
    localparam logic [5:0] MID_CODE     = 6'b100000;

    logic       start_meta, start_sync;
    logic [1:0] state,     state_next;
    logic [2:0] bit_index, bit_index_next;
    logic [3:0] count,     count_next;
    logic [5:0] code_next;
    logic       legal;

    // ---------------------------------------------------------------------------
    // Start synchroniser
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk) begin
        start_meta <= start;
        start_sync <= start_meta;
    end

    // ---------------------------------------------------------------------------
    // Next state
    // ---------------------------------------------------------------------------

    // Anything outside the three legal states, or a slot index or count out of
    // range, falls back to idle so that a random power-up state cannot hang.
    always_comb begin
        legal = (state == IDLE) || (state == DONE)
             || (state == RUN && bit_index <= 3'd5 && count <= DECIDE_COUNT);

        state_next     = IDLE;
        bit_index_next = 3'd5;
        count_next     = 4'd0;
        code_next      = MID_CODE;

        if (start_sync == 1'b1 && legal) begin
            case (state)
                IDLE: begin
                    state_next = RUN;
                end

                RUN: begin
                    state_next     = RUN;
                    bit_index_next = bit_index;
                    code_next      = code;
                    if (count != DECIDE_COUNT) begin
                        count_next = count + 4'd1;
                    end else begin
                        // keep the bit while the output is still negative
                        code_next[bit_index] = ~comp;
                        if (bit_index == 3'd0) begin
                            state_next = DONE;
                        end else begin
                            bit_index_next            = bit_index - 3'd1;
                            code_next[bit_index - 1] = 1'b1;
                        end
                    end
                end

                default: begin
                    state_next = DONE;
                    code_next  = code;
                end
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // State and output registers
    // ---------------------------------------------------------------------------

    // Outputs are registered so that strobe and cal reach the analog blocks
    // without decode glitches.
    always_ff @(posedge clk) begin
        state     <= state_next;
        bit_index <= bit_index_next;
        count     <= count_next;
        code      <= code_next;
        cal       <= (state_next == RUN);
        strobe    <= (state_next == RUN) && (count_next == DECIDE_COUNT);
        done      <= (state_next == DONE);
    end

endmodule
