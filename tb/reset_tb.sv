// =============================================================================
// reset_tb.sv   Unknown outputs of geoar_ctrl after reset
// =============================================================================
// rst_n is held low first with every other input unknown, then with known
// inputs. After the release every output bit is checked on every cycle,
// through the blanking, an auto-reset and a test-mode visit.

`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD  = 31.25;
    localparam int  UNKNOWN = 4;       // reset cycles with unknown inputs
    localparam int  KNOWN   = 3;       // reset cycles with known inputs
    localparam int  CHECKED = 200;     // cycles after the release
    localparam int  SHOWN   = 10;

    logic        clk;
    logic        rst_n;
    logic        tm;
    logic [9:0]  th;
    logic [31:0] ydac;
    logic [31:0] pdac;
    logic        int_rst;
    logic [5:0]  dout;
    logic [9:0]  therm;
    logic [1:0]  over_en;

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    geoar_ctrl dut (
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
    // Counting
    // -------------------------------------------------------------------------

    int unknown;
    int shown;

    task automatic count(input string name, input logic [31:0] value, input int width,
                         input int cycle);
        int bad;
        bad = 0;
        for (int k = 0; k < width; k++)
            if (value[k] !== 1'b0 && value[k] !== 1'b1)
                bad++;
        unknown += bad;
        if (bad != 0 && shown < SHOWN) begin
            shown++;
            $display("unknown %s cycle %0d: %b", name, cycle, value);
        end
    endtask

    // thermometer code of q
    function automatic logic [9:0] code_of(input int q);
        return 10'((11'd1 << q) - 11'd1);
    endfunction

    // mid-scale, four at +5 after the blanking, a swing, and test mode
    function automatic int script(input int cycle);
        if (cycle < 70)  return 4 + cycle % 3;
        if (cycle < 76)  return 10;
        if (cycle < 150) return 5;
        if (cycle == 150) return 0;
        if (cycle == 152) return 10;
        return 3 + cycle % 5;
    endfunction

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        unknown = 0;
        shown   = 0;
        rst_n   = 1'b0;
        tm      = 1'bx;
        th      = 10'bx;
        repeat (UNKNOWN) @(negedge clk);

        tm = 1'b0;
        th = code_of(5);
        repeat (KNOWN) @(negedge clk);

        rst_n = 1'b1;
        for (int cycle = 0; cycle < CHECKED; cycle++) begin
            th = code_of(script(cycle));
            tm = (cycle >= 180 && cycle < 186);
            @(negedge clk);
            count("dout",    32'(dout),    6,  cycle);
            count("ydac",    ydac,         32, cycle);
            count("pdac",    pdac,         32, cycle);
            count("int_rst", 32'(int_rst), 1,  cycle);
            count("therm",   32'(therm),   10, cycle);
            count("over_en", 32'(over_en), 2,  cycle);
        end

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
