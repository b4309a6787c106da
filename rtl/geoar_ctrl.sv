// =============================================================================
// geoar_ctrl.sv   Auto-ranging control of the GEOAR modulator
// =============================================================================

module geoar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tm,
    input  logic [9:0]  th,
    output logic [31:0] ydac,
    output logic [31:0] pdac,
    output logic        int_rst,
    output logic [5:0]  dout,
    output logic [9:0]  therm,
    output logic [1:0]  over_en
);

    localparam int BLANK_CYCLES = 64;
    localparam int RESET_CYCLES = 2;

    // -------------------------------------------------------------------------
    // Debubbling and encoding
    // -------------------------------------------------------------------------
    // A three-input majority removes single bubbles; the ones are then counted,
    // so q is the 11-level code 0..10 and y' = q - 5.

    logic [9:0] clean;
    logic [3:0] q;

    always_comb begin
        for (int k = 0; k < 10; k++) begin
            logic below, above;
            below = (k == 0) ? 1'b1 : th[k-1];
            above = (k == 9) ? 1'b0 : th[k+1];
            clean[k] = (below & th[k]) | (below & above) | (th[k] & above);
        end
        q = '0;
        for (int k = 0; k < 10; k++)
            q = q + {3'b000, clean[k]};
    end

    wire at_max = (q == 4'd10);
    wire at_min = (q == 4'd0);

    // -------------------------------------------------------------------------
    // Shift request, Table 4.1 with its saturation override
    // -------------------------------------------------------------------------
    // row is the register position 0..11, r = 2 row - 11. The override keeps
    // row + c within 0..11, which also keeps p within -16..+16.

    logic [3:0]        row;
    logic signed [3:0] c_free, c;

    always_comb begin
        case (q)
            4'd0:           c_free = -4'sd3;
            4'd1:           c_free = -4'sd2;
            4'd2, 4'd3:     c_free = -4'sd1;
            4'd7, 4'd8:     c_free =  4'sd1;
            4'd9:           c_free =  4'sd2;
            4'd10:          c_free =  4'sd3;
            default:        c_free =  4'sd0;
        endcase
        c = c_free;
        if ($signed({1'b0, row}) + c > 5'sd11)
            c = 4'(5'sd11 - $signed({1'b0, row}));
        if ($signed({1'b0, row}) + c < 5'sd0)
            c = 4'(-$signed({1'b0, row}));
    end

    // y = y' + r and p = y + c, in LSB of the 33-level code
    logic signed [6:0] y, p;

    always_comb begin
        y = 7'($signed({3'b000, q}) - 7'sd5 + 7'sd2 * $signed({3'b000, row}) - 7'sd11);
        p = 7'(y + 7'(c));
    end

    // -------------------------------------------------------------------------
    // Auto-reset detector
    // -------------------------------------------------------------------------
    // Fires on four saturated cycles in a row, or on a full-scale swing two
    // cycles apart. Blanked for BLANK_CYCLES after every release. A one-sided
    // overload restarts the register on its own side so that a held input is
    // acquired; a swing restarts it at mid-scale, because a restart at +-11
    // after a swing rings into the next swing and never settles.

    logic [2:0] max_hist, min_hist;
    logic [6:0] blank;
    logic [1:0] hold;

    wire four_max = at_max & (&max_hist);
    wire four_min = at_min & (&min_hist);
    wire swing_up = at_max & min_hist[1];
    wire swing_dn = at_min & max_hist[1];
    wire fire     = (blank == '0) & (four_max | four_min | swing_up | swing_dn);

    // -------------------------------------------------------------------------
    // Register and outputs
    // -------------------------------------------------------------------------

    localparam logic [3:0] ROW_START = 4'd6;    // r = +1
    localparam logic [3:0] ROW_TOP   = 4'd11;   // r = +11
    localparam logic [3:0] ROW_BOT   = 4'd0;    // r = -11

    function automatic logic [31:0] thermometer(input logic signed [6:0] level);
        logic [31:0] t;
        for (int k = 0; k < 32; k++)
            t[k] = (k < int'(level) + 16);
        return t;
    endfunction

    localparam logic [31:0] MID = 32'h0000_ffff;

    // The overrange reset of v2 is withheld on the side where the register
    // sits at its end. There v2 beyond the window is a true overload, which
    // the auto-reset handles, and a reset of v2 alone can trap the loop in a
    // two-cycle pattern just below full scale.
    assign over_en = {row != ROW_TOP, row != ROW_BOT};

    // The integrators are held and both DACs sit at mid-scale under rst_n, in
    // test mode, and through the two cycles of an auto-reset.
    wire held = !rst_n || tm || (hold != '0) || fire;

    always_ff @(posedge clk) begin
        if (!rst_n || tm) begin
            row      <= ROW_START;
            hold     <= '0;
            blank    <= 7'(BLANK_CYCLES);
            max_hist <= '0;
            min_hist <= '0;
        end else if (hold != '0) begin
            hold     <= hold - 2'd1;
            blank    <= 7'(BLANK_CYCLES);
            max_hist <= '0;
            min_hist <= '0;
        end else if (fire) begin
            row      <= four_max ? ROW_TOP : four_min ? ROW_BOT : ROW_START;
            hold     <= 2'(RESET_CYCLES - 1);
        end else begin
            row      <= 4'($signed({1'b0, row}) + c);
            blank    <= (blank == '0) ? '0 : blank - 7'd1;
            max_hist <= {max_hist[1:0], at_max};
            min_hist <= {min_hist[1:0], at_min};
        end
    end

    always_ff @(posedge clk) begin
        int_rst <= held;
        ydac    <= held ? MID : thermometer(y);
        pdac    <= held ? MID : thermometer(p);
        therm   <= tm ? th : '0;
        if (tm)
            dout <= 6'({2'b00, q} + 6'd11);
        else
            dout <= held ? 6'd16 : 6'(y + 7'sd16);
    end

endmodule
