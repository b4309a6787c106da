// =============================================================================
// lockup_tb.sv   Held DC inputs against every kind of restart
// =============================================================================
// A case locks up when an auto-reset fires after the restart has settled, or
// when the mean code of the last 128 cycles misses the input by 0.5 LSB. It
// is trapped when the overrange reset still acts in those 128 cycles, which
// a settled loop never needs.

`timescale 1ns / 1ps

module lockup_tb;

    localparam real PERIOD  = 31.25;
    localparam int  SETTLE  = 96;      // 64 blanked + 32 settling
    localparam int  RECOVER = 192;     // room for one more reset and its blanking
    localparam int  AVERAGE = 128;
    localparam real OVER    = 24.0;    // beyond full scale, LSB

    logic       clk;
    logic       rst_n;
    logic       tm;
    real        x;
    logic [9:0] therm;
    logic [5:0] dout;
    logic       int_rst;
    logic       overrange;

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        tm    = 1'b0;
        x     = 0.0;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    geoar_model dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .tm      (tm),
        .x       (x),
        .dout    (dout),
        .int_rst (int_rst),
        .therm   (therm),
        .over    (overrange)
    );

    // -------------------------------------------------------------------------
    // Counters
    // -------------------------------------------------------------------------

    int  resets;
    real code_sum;
    logic int_rst_last;

    initial int_rst_last = 1'b1;

    always @(posedge clk) begin
        #1;
        if (int_rst && !int_rst_last && rst_n && !tm)
            resets <= resets + 1;
        int_rst_last <= int_rst;
    end

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
        #2;
    endtask

    // Counts resets over the settling and averaging cycles, and over the
    // averaging cycles alone.
    task automatic measure(input real held, input int settle,
                           output int fired, output int fired_late, output real error,
                           output int overs_late);
        resets = 0;
        cycles(settle);
        fired = resets;
        code_sum = 0.0;
        overs_late = 0;
        for (int k = 0; k < AVERAGE; k++) begin
            cycles(1);
            code_sum += real'(dout) - 16.0;
            overs_late += int'(overrange);
        end
        fired_late = resets - fired;
        fired = resets;
        error = code_sum / real'(AVERAGE) - held;
    endtask

    // -------------------------------------------------------------------------
    // Restarts
    // -------------------------------------------------------------------------

    task automatic from_rst_n(input real held);
        rst_n = 1'b0;
        tm    = 1'b0;
        x     = held;
        cycles(4);
        rst_n = 1'b1;
    endtask

    task automatic from_test_mode(input real held);
        rst_n = 1'b1;
        tm    = 1'b1;
        x     = held;
        cycles(4);
        // integrators held in reset, so the raw code sits at mid-window
        if (therm != 10'b00000_11111)
            test_mode_errors++;
        tm    = 1'b0;
    endtask

    // Overload until the auto-reset fires, then hold the input from there on.
    task automatic from_auto_reset(input real held, input real over, output logic fired);
        from_rst_n(0.0);
        cycles(40);
        x = over;
        fired = 1'b0;
        for (int k = 0; k < 64 && !fired; k++) begin
            @(posedge clk);
            #2;
            fired = int_rst;
        end
        x = held;
    endtask

    // Held input, an excursion beyond full scale, and back. The length of the
    // excursion varies so that the return meets every phase of the resets.
    task automatic excursion(input real held, input real over, input int length);
        from_rst_n(held);
        cycles(SETTLE + 32);
        x = over;
        cycles(length);
        x = held;
    endtask

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------

    int  lockups [6];
    int  traps [6];
    int  test_mode_errors;
    int  recovery_resets;
    int  cases;
    string kinds [6] = '{"rst_n", "test_mode", "auto_reset_high", "auto_reset_low",
                          "excursion_high", "excursion_low"};

    // A restart from rst_n or test mode may not reset at all. A restart from
    // an auto-reset or an excursion may reset again while it settles, and
    // must then hold the input with no reset over the averaging cycles.
    task automatic judge(input logic [2:0] kind, input real held);
        int  fired, fired_late, overs_late;
        real error;
        logic strict;
        strict = (kind < 3'd2);
        measure(held, strict ? SETTLE : RECOVER, fired, fired_late, error, overs_late);
        cases++;
        if (!strict)
            recovery_resets += fired - fired_late;
        if ((strict && fired != 0) || fired_late != 0 || error > 0.5 || error < -0.5) begin
            lockups[kind]++;
            $display("lockup %s input %6.2f LSB: %0d resets, %0d in the average, mean error %6.3f LSB",
                     kinds[kind], held, fired, fired_late, error);
        end
        if (overs_late != 0) begin
            traps[kind]++;
            $display("trap %s input %6.2f LSB: %0d overrange resets in the average",
                     kinds[kind], held, overs_late);
        end
    endtask

    initial begin
        logic triggered;
        int   missed_triggers;
        cases = 0;
        missed_triggers = 0;
        test_mode_errors = 0;
        recovery_resets = 0;
        foreach (lockups[k]) lockups[k] = 0;
        foreach (traps[k]) traps[k] = 0;

        for (int step = -30; step <= 30; step++) begin
            real held;
            held = 0.5 * real'(step);

            from_rst_n(held);
            judge(0, held);

            from_test_mode(held);
            judge(1, held);

            from_auto_reset(held, OVER, triggered);
            if (!triggered) missed_triggers++;
            judge(2, held);

            from_auto_reset(held, -OVER, triggered);
            if (!triggered) missed_triggers++;
            judge(3, held);

            excursion(held, OVER, 40 + (step + 30) % 19);
            judge(4, held);

            excursion(held, -OVER, 40 + (step + 30) % 19);
            judge(5, held);
        end

        // test-mode exit with 0.8 of full scale present
        from_test_mode(12.8);
        judge(1, 12.8);
        from_test_mode(-12.8);
        judge(1, -12.8);

        foreach (lockups[k])
            $display("lockups_%s = %0d", kinds[k], lockups[k]);
        foreach (traps[k])
            $display("traps_%s = %0d", kinds[k], traps[k]);
        $display("overloads_without_reset = %0d", missed_triggers);
        $display("test_mode_code_errors = %0d", test_mode_errors);
        $display("recovery_resets = %0d", recovery_resets);
        $display("cases = %0d", cases);
        $display("traps = %0d", traps.sum());
        $display("lockups = %0d", lockups.sum());
        $finish;
    end

endmodule
