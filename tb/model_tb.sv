// =============================================================================
// model_tb.sv   Code record of the model on a DC or sine input
// =============================================================================
// The input is present while rst_n is low. After the release the first
// settle codes are dropped and the next samples codes are written to the out
// file, one signed code in LSB a line. Auto-resets are counted from the
// release to the last recorded code, overrange resets over the record.

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 31.25;
    localparam int  HELD   = 4;        // cycles in rst_n

    logic       clk;
    logic       rst_n;
    real        x;
    logic [5:0] dout;
    logic       int_rst;
    logic       overrange;

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    // raw thermometer code is for test mode only
    /* verilator lint_off PINCONNECTEMPTY */
    geoar_model dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .tm      (1'b0),
        .x       (x),
        .dout    (dout),
        .int_rst (int_rst),
        .therm   (),
        .over    (overrange)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // -------------------------------------------------------------------------
    // Input
    // -------------------------------------------------------------------------

    real   dc, amplitude;
    int    tone_bin, samples, settle;
    string out;
    logic  sine;
    int    cycle;                      // codes since the release

    function automatic real input_at(input int n);
        if (!sine)
            return dc;
        return amplitude * $sin(2.0 * 3.14159265358979323846 * real'(tone_bin)
                                * real'(n % samples) / real'(samples));
    endfunction

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------

    int   file, resets, overs, recorded;
    logic int_rst_last;

    initial begin
        if (!$value$plusargs("samples=%d", samples)) samples = 0;
        if (!$value$plusargs("settle=%d", settle))   settle  = 0;
        if (!$value$plusargs("out=%s", out))         out     = "";
        sine = 1'b0;
        dc   = 0.0;
        if ($value$plusargs("amplitude=%f", amplitude)) begin
            sine = 1'b1;
            if (!$value$plusargs("bin=%d", tone_bin)) tone_bin = -1;
        end else if (!$value$plusargs("dc=%f", dc)) begin
            $display("model_tb: neither +dc nor +amplitude given");
            $fatal(1);
        end
        if (samples < 1 || settle < 0 || out == "" || (sine && (tone_bin < 1 || 2 * tone_bin >= samples))) begin
            $display("model_tb: needs +samples=N, +settle=N, +out=FILE and, for a sine, 0 < +bin < N/2");
            $fatal(1);
        end
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("model_tb: cannot write %s", out);
            $fatal(1);
        end

        rst_n        = 1'b0;
        cycle        = 0;
        resets       = 0;
        overs        = 0;
        recorded     = 0;
        int_rst_last = 1'b1;
        x            = input_at(-settle);
        repeat (HELD) @(posedge clk);
        #2;
        rst_n = 1'b1;

        while (recorded < samples) begin
            @(posedge clk);
            #2;
            cycle++;
            if (int_rst && !int_rst_last)
                resets++;
            int_rst_last = int_rst;
            if (cycle > settle) begin
                $fdisplay(file, "%0d", int'(dout) - 16);
                overs += int'(overrange);
                recorded++;
            end
            x = input_at(cycle - settle);
        end

        $fclose(file);
        $display("samples = %0d", recorded);
        $display("auto_resets = %0d", resets);
        $display("overrange_resets = %0d", overs);
        $finish;
    end

endmodule
