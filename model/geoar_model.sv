// =============================================================================
// geoar_model.sv   Real-number loop of the GEOAR modulator
// =============================================================================
// Sampled-data loop, one step per clock, v1 in LSB of the 33-level code and v2
// in quantizer steps D:
//   v1(n+1) = (1 - l1) v1(n) + k1 (x(n) + nx(n) - (1 - d) y(n-1) - d y(n-2))
//   v2(n+1) = [(1 + 1/A2) v2(n) + k2 v1(n+1) - k3 s p(n)] / (1 + 1/(A2 beta))
//   th_k(n) = v2(n) + nq(n) > t_k
// where
//   l1 = leak + 2 / (1.95 A1)    input resistor and DAC in parallel, RC = 1.95 T
//   s  = ratio (1 + 1/(A2 beta)) shift path as a whole at the measured ratio
//   beta = 0.1, d = delay of the resistor DAC as a fraction of T.
// nx and nq are white Gaussian. nx carries sqrt(32) times the in-band input
// noise, because the band holds 1/32 of the noise power of the Nyquist band.
// v1 and v2 clip at their swings. Beyond v2_over the overrange comparators
// reset v2 before the transfer, unless the register sits at its end on that
// side. Without plusargs the loop is ideal: infinite gains, no leak, delay or
// noise, ratio 1 and thresholds at k - 4.5.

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

    localparam real BETA = 0.1;
    localparam real RC   = 1.95;       // first integrator, in T
    localparam real OSR  = 32.0;

    real v1, v2;
    real y_last, y_before;             // y(n-1), y(n-2)
    real nx, nq;                       // noise of this cycle

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    real v1_clip, v2_clip;             // integrator swings, LSB and D
    real v2_over;                      // overrange trip, D
    real leak1;                        // l1
    real gain2;                        // 1/A2
    real delay;                        // d
    real shift;                        // s
    real threshold [10];               // t_k, D
    real sigma_input;                  // nx, LSB
    real sigma_quantizer;              // nq, D

    function automatic real argument(input string name, input real default_value);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return default_value;
    endfunction

    // 1/A from a gain in dB; an absent gain is infinite
    function automatic real inverse_gain(input string name);
        real gain_db;
        if (!$value$plusargs({name, "=%f"}, gain_db))
            return 0.0;
        return 10.0 ** (-gain_db / 20.0);
    endfunction

    // -------------------------------------------------------------------------
    // Noise
    // -------------------------------------------------------------------------
    // xorshift64* and Box-Muller give the model its own seeded sequence, so that
    // a seed repeats a run exactly whatever the simulator's own seed. Both
    // normals are drawn every cycle, so the sequence does not depend on which
    // sigmas are set.

    longint unsigned state;

    function automatic longint unsigned splitmix(input longint unsigned seed);
        longint unsigned z;
        z = seed + 64'h9e37_79b9_7f4a_7c15;
        z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
        return z ^ (z >> 31);
    endfunction

    // uniform in (0, 1), never 0
    function automatic real uniform();
        longint unsigned bits;
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        bits  = (state * 64'h2545_f491_4f6c_dd1d) >> 11;
        return (real'(bits) + 0.5) / 9007199254740992.0;
    endfunction

    task automatic draw_noise();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 2.0 * 3.14159265358979323846 * uniform();
        nx = sigma_input * radius * $cos(angle);
        nq = sigma_quantizer * radius * $sin(angle);
    endtask

    initial begin
        real gain1, ratio, leak_pct;
        int  seed;

        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        state = splitmix(longint'(unsigned'(seed)));
        if (state == 0) state = 64'h1;

        v1_clip  = argument("v1_clip", 78.0);
        v2_clip  = argument("v2_clip", 20.0);
        v2_over  = argument("v2_over", 11.0);
        leak_pct = argument("leak_pct", 0.0);
        delay    = argument("dac_delay", 0.0);
        ratio    = argument("shift_ratio", 1.0);
        gain1    = inverse_gain("gain_miller_db");
        gain2    = inverse_gain("gain_fc_db");
        for (int k = 0; k < 10; k++)
            threshold[k] = argument($sformatf("thr%0d", k), real'(k) - 4.5);
        sigma_input     = argument("noise_input_lsb", 0.0) * $sqrt(OSR);
        sigma_quantizer = argument("noise_quantizer_d", 0.0);

        leak1 = leak_pct / 100.0 + 2.0 * gain1 / RC;
        shift = ratio * (1.0 + gain2 / BETA);

        v1       = 0.0;
        v2       = 0.0;
        y_last   = 0.0;
        y_before = 0.0;
        nx       = 0.0;
        nq       = 0.0;
    end

    // -------------------------------------------------------------------------
    // Quantizer
    // -------------------------------------------------------------------------

    logic [9:0] th;

    always_comb
        for (int k = 0; k < 10; k++)
            th[k] = (v2 + nq > threshold[k]);

    // -------------------------------------------------------------------------
    // Control logic
    // -------------------------------------------------------------------------

    logic [31:0] ydac, pdac;
    logic [1:0]  over_en;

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

    // The overrange comparators decide with the quantizer, and the reset acts
    // in phase 1, before the logic's edge moves the register; here that is
    // the value of over_en just before the rising edge.
    initial over = 1'b0;

    always @(posedge clk)
        over <= !int_rst && ((v2 > v2_over && over_en[1]) || (v2 < -v2_over && over_en[0]));

    always @(negedge clk) begin
        real feedback, v1_next, v2_start, v2_next;

        feedback = (1.0 - delay) * y_last + delay * y_before;
        v1_next  = clip((1.0 - leak1) * v1 + K1 * (x + nx - feedback), v1_clip);
        v2_start = over ? 0.0 : v2;
        v2_next  = ((1.0 + gain2) * v2_start + K2 * v1_next - K3 * shift * level(pdac))
                   / (1.0 + gain2 / BETA);

        if (int_rst) begin
            v1 <= 0.0;
            v2 <= 0.0;
        end else begin
            v1 <= v1_next;
            v2 <= clip(v2_next, v2_clip);
        end
        y_before <= y_last;
        y_last   <= level(ydac);
        draw_noise();
    end

endmodule
