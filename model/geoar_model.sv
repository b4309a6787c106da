// =============================================================================
// geoar_model.sv   Real-number loop of the GEOAR modulator
// =============================================================================
// Sampled-data loop in LSB of the 33-level code, one step per clock:
//   v1(n+1) = v1(n) + k1 (x(n) - y(n-1))
//   v2(n+1) = v2(n) + k2 v1(n+1) - k3 p(n)
// v2 is in units of the quantizer step D, read by ten thresholds at k - 4.5.
// Beyond v2_over the overrange comparators reset v2 before the transfer, so
// then v2(n+1) = k2 v1(n+1) - k3 p(n), unless the register sits at its end
// on that side.

module geoar_model #(
    parameter real K1 = 1.0,
    parameter real K2 = 1.0,
    parameter real K3 = 2.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm,
    input  real        x,
    output logic [5:0] dout,
    output logic       int_rst,
    output logic [9:0] therm,
    output logic       over
);

    real v1, v2;
    real y_last;
    real v1_clip, v2_clip;             // integrator swings, LSB and D
    real v2_over;                      // overrange trip, D

    logic [9:0]  th;
    logic [31:0] ydac, pdac;
    logic [1:0]  over_en;

    // -------------------------------------------------------------------------
    // Quantizer
    // -------------------------------------------------------------------------

    always_comb
        for (int k = 0; k < 10; k++)
            th[k] = (v2 > real'(k) - 4.5);

    // -------------------------------------------------------------------------
    // Control logic
    // -------------------------------------------------------------------------

    geoar_ctrl ctrl (
        .clk     (clk),
        .rst_n   (rst_n),
        .tm      (tm),
        .th      (th),
        .ydac    (ydac),
        .pdac    (pdac),
        .int_rst (int_rst),
        .dout    (dout),
        .therm   (therm),
        .over_en (over_en)
    );

    // -------------------------------------------------------------------------
    // Integrators
    // -------------------------------------------------------------------------
    // Updated on the falling edge, after the logic has registered y(n) and p(n).

    function automatic real level(input logic [31:0] code);
        int ones = 0;
        for (int k = 0; k < 32; k++)
            ones += int'(code[k]);
        return real'(ones - 16);
    endfunction

    function automatic real clip(input real v, input real limit);
        if (v > limit)  return limit;
        if (v < -limit) return -limit;
        return v;
    endfunction

    // Swings and the overrange trip measured on transistors reach the model
    // as plusargs; the defaults are those of the typical corner.
    initial begin
        v1     = 0.0;
        v2     = 0.0;
        y_last = 0.0;
        if (!$value$plusargs("v1_clip=%f", v1_clip)) v1_clip = 78.0;
        if (!$value$plusargs("v2_clip=%f", v2_clip)) v2_clip = 20.0;
        if (!$value$plusargs("v2_over=%f", v2_over)) v2_over = 11.0;
    end

    // The overrange comparators decide with the quantizer, and the reset acts
    // in phase 1, before the logic's edge moves the register; here that is
    // the value of over_en just before the rising edge.
    initial over = 1'b0;

    always @(posedge clk)
        over <= !int_rst && ((v2 > v2_over && over_en[1]) || (v2 < -v2_over && over_en[0]));

    always @(negedge clk) begin
        real v1_next, v2_start;
        v1_next  = clip(v1 + K1 * (x - y_last), v1_clip);
        v2_start = over ? 0.0 : v2;
        if (int_rst) begin
            v1 <= 0.0;
            v2 <= 0.0;
        end else begin
            v1 <= v1_next;
            v2 <= clip(v2_start + K2 * v1_next - K3 * level(pdac), v2_clip);
        end
        y_last <= level(ydac);
    end

endmodule
