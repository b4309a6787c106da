// =============================================================================
// geoar_ctrl_cosim.v   d_cosim shell of the control logic
// =============================================================================

// One input vector, and the outputs in five vectors of at most 32 bits,
// because the d_cosim shim of vlnggen reads each port as one machine word.
// This order survives Verilator, and the Makefile checks that it does.

module geoar_ctrl_cosim (
    input  [12:0] pins_in,
    output [31:0] ya,
    output [31:0] yb,
    output [31:0] pa,
    output [31:0] pb,
    output [19:0] misc
);

    wire [31:0] ydac, pdac;
    wire        int_rst;
    wire [5:0]  dout;
    wire [9:0]  therm;
    wire [1:0]  over_en;

    geoar_ctrl ctrl (
        .clk     (pins_in[12]),
        .rst_n   (pins_in[11]),
        .tm      (pins_in[10]),
        .th      (pins_in[9:0]),
        .ydac    (ydac),
        .pdac    (pdac),
        .int_rst (int_rst),
        .dout    (dout),
        .therm   (therm),
        .over_en (over_en)
    );

    assign ya   = ydac;
    assign yb   = ~ydac;
    assign pa   = pdac;
    assign pb   = ~pdac;
    assign misc = {int_rst, ~int_rst, dout, therm, over_en};

endmodule
