// ==============================================================================
// cal_sar_cosim.sv   cal_sar with vector ports for ngspice d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// d_cosim maps the vectors bit by bit, most significant bit first, so the
// order here must match the bridge lists in spice/cal_sar.sp.
module cal_sar_cosim (
    input  logic [2:0] din,     // {comp, start, clk}
    output logic [8:0] dout     // {strobe, cal, done, code[5:0]}
);

    logic [5:0] code;
    logic       done, cal, strobe;

    cal_sar core (
        .clk    (din[0]),
        .start  (din[1]),
        .comp   (din[2]),
        .code   (code),
        .done   (done),
        .cal    (cal),
        .strobe (strobe)
    );

    assign dout = {strobe, cal, done, code};

endmodule
