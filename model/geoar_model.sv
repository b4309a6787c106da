// =============================================================================
// geoar_model.sv   Real-number loop of the GEOAR modulator
// =============================================================================
// Sampled-data loop in LSB of the 33-level code, one step per clock:
//   v1(n+1) = v1(n) + k1 (x(n) - y(n-1))
//   v2(n+1) = v2(n) + k2 v1(n+1) - k3 p(n)
// v2 is in units of the quantizer step D, read by ten thresholds at k - 4.5.

module geoar_model #(
    parameter real K1      = 1.0,
    parameter real K2      = 1.0,
    parameter real K3      = 2.0,
    parameter real V1_CLIP = 30.0,   // ota_miller swing, LSB
    parameter real V2_CLIP = 8.3     // ota_fc swing, D
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tm,
    input  real        x,
    output logic [5:0] dout,
    output logic       int_rst,
    output logic [9:0] therm
);

    real v1, v2;
    real y_last;

    logic [9:0]  th;
    logic [31:0] ydac, pdac;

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
        .therm   (therm)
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

    initial begin
        v1     = 0.0;
        v2     = 0.0;
        y_last = 0.0;
    end

    always @(negedge clk) begin
        if (int_rst) begin
            v1 <= 0.0;
            v2 <= 0.0;
        end else begin
            v1 <= clip(v1 + K1 * (x - y_last), V1_CLIP);
            v2 <= clip(v2 + K2 * clip(v1 + K1 * (x - y_last), V1_CLIP) - K3 * level(pdac), V2_CLIP);
        end
        y_last <= level(ydac);
    end

endmodule
