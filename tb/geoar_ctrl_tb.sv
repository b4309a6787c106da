// =============================================================================
// geoar_ctrl_tb.sv   Control logic against its own reference model
// =============================================================================
// Every output of geoar_ctrl is compared on every cycle with a cycle model
// written from the thermometer code, Table 4.1 and the auto-reset rules. The
// loop sequences run the real-number model, whose controller the reference
// follows through the thermometer code at its th port.

`timescale 1ns / 1ps

module geoar_ctrl_tb;

    localparam real PERIOD       = 31.25;
    localparam int  BLANK        = 64;
    localparam int  RESET_CYCLES = 2;
    localparam int  ROW_START    = 6;      // r = +1
    localparam int  ROW_TOP      = 11;     // r = +11
    localparam int  ROW_BOTTOM   = 0;      // r = -11
    localparam int  SEED         = 32'h2f6e_91c3;
    localparam int  SHOWN        = 20;     // mismatches printed in full

    // Table 4.1 with its saturation override, row 11 first
    localparam int SHIFT [12][11] = '{
        '{-3, -2, -1, -1,  0,  0,  0,  0,  0,  0,  0},    // 11
        '{-3, -2, -1, -1,  0,  0,  0,  1,  1,  1,  1},    // 10
        '{-3, -2, -1, -1,  0,  0,  0,  1,  1,  2,  2},    //  9
        '{-3, -2, -1, -1,  0,  0,  0,  1,  1,  2,  3},    //  8
        '{-3, -2, -1, -1,  0,  0,  0,  1,  1,  2,  3},    //  7
        '{-3, -2, -1, -1,  0,  0,  0,  1,  1,  2,  3},    //  6
        '{-3, -2, -1, -1,  0,  0,  0,  1,  1,  2,  3},    //  5
        '{-3, -2, -1, -1,  0,  0,  0,  1,  1,  2,  3},    //  4
        '{-3, -2, -1, -1,  0,  0,  0,  1,  1,  2,  3},    //  3
        '{-2, -2, -1, -1,  0,  0,  0,  1,  1,  2,  3},    //  2
        '{-1, -1, -1, -1,  0,  0,  0,  1,  1,  2,  3},    //  1
        '{ 0,  0,  0,  0,  0,  0,  0,  1,  1,  2,  3}     //  0
    };

    typedef struct packed {
        logic [5:0]  dout;
        logic [31:0] ydac;
        logic [31:0] pdac;
        logic        int_rst;
        logic [9:0]  therm;
        logic [1:0]  over_en;
    } outputs_t;

    // -------------------------------------------------------------------------
    // Devices under test
    // -------------------------------------------------------------------------

    logic       clk;
    logic       rst_n;
    logic       tm;
    logic [9:0] th;
    real        x;

    outputs_t   bare;
    logic [5:0] loop_dout;
    logic       loop_int_rst;
    logic [9:0] loop_therm;
    /* verilator lint_off UNUSEDSIGNAL */
    logic       loop_over;
    /* verilator lint_on UNUSEDSIGNAL */

    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        tm    = 1'b0;
        th    = 10'b00000_11111;
        x     = 0.0;
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    geoar_ctrl ctrl (
        .clk     (clk),
        .rst_n   (rst_n),
        .tm      (tm),
        .th      (th),
        .ydac    (bare.ydac),
        .pdac    (bare.pdac),
        .int_rst (bare.int_rst),
        .dout    (bare.dout),
        .therm   (bare.therm),
        .over_en (bare.over_en)
    );

    geoar_model loop (
        .clk     (clk),
        .rst_n   (rst_n),
        .tm      (tm),
        .x       (x),
        .dout    (loop_dout),
        .int_rst (loop_int_rst),
        .therm   (loop_therm),
        .over    (loop_over)
    );

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    int ref_row;
    int ref_hold;              // held cycles left after the firing one
    int ref_free;              // free-running cycles since the last release
    int ref_history [3];       // saturation at n-1, n-2, n-3: +1, -1 or 0
    bit covered [12][11];

    function automatic logic [9:0] code_of(input int q);
        return 10'((11'd1 << q) - 11'd1);
    endfunction

    function automatic int votes(input logic [9:0] code);
        logic [11:0] padded;
        int count;
        padded = {1'b0, code, 1'b1};
        count = 0;
        for (int k = 0; k < 10; k++)
            if (int'(padded[k]) + int'(padded[k+1]) + int'(padded[k+2]) >= 2)
                count++;
        return count;
    endfunction

    function automatic logic [31:0] thermometer(input int level);
        logic [31:0] code;
        for (int k = 0; k < 32; k++)
            code[k] = (k < level + 16);
        return code;
    endfunction

    function automatic void forget();
        foreach (ref_history[k])
            ref_history[k] = 0;
        ref_free = 0;
    endfunction

    function automatic outputs_t reference(input logic reset_in, input logic test_in,
                                           input logic [9:0] code);
        outputs_t out;
        int   q, y, p, c, side;
        logic held, four_high, four_low, swing_up, swing_down;

        q    = votes(code);
        side = (q == 10) ? 1 : (q == 0) ? -1 : 0;
        c    = SHIFT[11 - ref_row][q];
        y    = (q - 5) + (2 * ref_row - 11);
        p    = y + c;

        if (!reset_in || test_in) begin
            ref_row  = ROW_START;
            ref_hold = 0;
            forget();
            held = 1'b1;
        end else if (ref_hold > 0) begin
            ref_hold--;
            forget();
            held = 1'b1;
        end else begin
            four_high  = (side == 1)  && ref_history[0] == 1  && ref_history[1] == 1  && ref_history[2] == 1;
            four_low   = (side == -1) && ref_history[0] == -1 && ref_history[1] == -1 && ref_history[2] == -1;
            swing_up   = (side == 1)  && ref_history[1] == -1;
            swing_down = (side == -1) && ref_history[1] == 1;
            held = (ref_free >= BLANK) && (four_high || four_low || swing_up || swing_down);
            if (held) begin
                ref_row  = four_high ? ROW_TOP : four_low ? ROW_BOTTOM : ROW_START;
                ref_hold = RESET_CYCLES - 1;
                forget();
            end else begin
                covered[ref_row][q] = 1'b1;
                ref_row += c;
                ref_free++;
                ref_history[2] = ref_history[1];
                ref_history[1] = ref_history[0];
                ref_history[0] = side;
            end
        end

        if (ref_row < 0 || ref_row > 11)
            $fatal(1, "reference register left its twelve positions (row %0d)", ref_row);

        out.int_rst = held;
        out.ydac    = held ? thermometer(0) : thermometer(y);
        out.pdac    = held ? thermometer(0) : thermometer(p);
        out.therm   = test_in ? code : 10'd0;
        out.dout    = test_in ? 6'(q + 11) : held ? 6'd16 : 6'(y + 16);
        out.over_en = {ref_row != ROW_TOP, ref_row != ROW_BOTTOM};
        return out;
    endfunction

    // -------------------------------------------------------------------------
    // Cycles and comparison
    // -------------------------------------------------------------------------

    localparam int SEQUENCES = 9;
    string names [SEQUENCES] = '{"table", "override", "auto_reset", "test_mode", "rst_n",
                                 "bubbles", "random", "loop_held", "loop_tone"};
    int    failures [SEQUENCES];
    int    cycles [SEQUENCES];
    /* verilator lint_off UNUSEDSIGNAL */
    int    now;                // sequence running
    /* verilator lint_on UNUSEDSIGNAL */
    bit    through_loop;       // follow the controller inside the loop model
    int    shown;
    int    followed;           // cycles checked against the loop's controller
    outputs_t seen;
    outputs_t expected;

    function automatic outputs_t observed();
        outputs_t out;
        if (!through_loop)
            return bare;
        out.dout    = loop_dout;
        out.ydac    = loop.ctrl.ydac;
        out.pdac    = loop.ctrl.pdac;
        out.int_rst = loop_int_rst;
        out.therm   = loop_therm;
        out.over_en = loop.ctrl.over_en;
        return out;
    endfunction

    function automatic void compare(input string field, input logic [31:0] want,
                                    input logic [31:0] got, input logic [9:0] code);
        if (want === got)
            return;
        failures[now]++;
        if (shown < SHOWN) begin
            shown++;
            $display("mismatch %s cycle %0d %s: expected %h, seen %h (th %b rst_n %b tm %b)",
                     names[now], cycles[now], field, want, got, code, rst_n, tm);
        end
    endfunction

    // One clock cycle. The inputs set before the call are those taken at the
    // edge; they are changed only after it, away from both edges.
    task automatic cycle();
        logic [9:0] code;
        @(posedge clk);
        code = through_loop ? loop.ctrl.th : th;
        followed += int'(through_loop);
        expected = reference(rst_n, tm, code);
        #2;
        seen = observed();
        compare("dout",    32'(expected.dout),    32'(seen.dout),    code);
        compare("ydac",    expected.ydac,         seen.ydac,         code);
        compare("pdac",    expected.pdac,         seen.pdac,         code);
        compare("int_rst", 32'(expected.int_rst), 32'(seen.int_rst), code);
        compare("therm",   32'(expected.therm),   32'(seen.therm),   code);
        compare("over_en", 32'(expected.over_en), 32'(seen.over_en), code);
        cycles[now]++;
    endtask

    task automatic apply(input int q);
        th = code_of(q);
        cycle();
    endtask

    task automatic release_reset(input int length);
        rst_n = 1'b0;
        tm    = 1'b0;
        th    = code_of(5);
        repeat (length) cycle();
        rst_n = 1'b1;
    endtask

    // A named check outside the reference, counted with the sequence
    function automatic void expect_equal(input string what, input int want, input int got);
        if (want == got)
            return;
        failures[now]++;
        if (shown < SHOWN) begin
            shown++;
            $display("mismatch %s %s: expected %0d, seen %0d", names[now], what, want, got);
        end
    endfunction

    // -------------------------------------------------------------------------
    // Scripted runs after a release
    // -------------------------------------------------------------------------
    // play() applies one q per cycle from the first cycle after a release and
    // keeps what the controller registered, for the checks of blanking and
    // restart.

    int script [$];
    int trace_rst [$];
    int trace_dout [$];

    task automatic play(input int length);
        trace_rst.delete();
        trace_dout.delete();
        for (int k = 0; k < script.size(); k++) begin
            th = code_of(script[k]);
            cycle();
            trace_rst.push_back(int'(seen.int_rst));
            trace_dout.push_back(int'(seen.dout));
        end
        if (script.size() != length)
            $fatal(1, "script of %0d cycles where %0d were planned", script.size(), length);
    endtask

    function automatic void fill(input int q, input int count);
        repeat (count) script.push_back(q);
    endfunction

    // Cycles at which int_rst rose, in a string for the comparison
    function automatic string rises();
        string text;
        text = "";
        for (int k = 0; k < trace_rst.size(); k++)
            if (trace_rst[k] == 1 && (k == 0 || trace_rst[k-1] == 0))
                text = {text, $sformatf(" %0d", k)};
        return text;
    endfunction

    function automatic void expect_rises(input string what, input string want);
        string got;
        got = rises();
        if (got == want)
            return;
        failures[now]++;
        if (shown < SHOWN) begin
            shown++;
            $display("mismatch %s %s: auto-reset expected at [%s ], seen at [%s ]",
                     names[now], what, want, got);
        end
    endfunction

    // -------------------------------------------------------------------------
    // Random numbers
    // -------------------------------------------------------------------------

    int unsigned state;

    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic int below(input int limit);
        return int'(draw() % $unsigned(limit));
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * real'(draw() >> 8) / 16777216.0;
    endfunction

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    // Every entry of Table 4.1, reached by single steps from the start row
    // inside the blanked cycles.
    task automatic table_rows();
        for (int row = 0; row < 12; row++)
            for (int q = 0; q <= 10; q++) begin
                release_reset(2);
                for (int step = 0; step < 12 && ref_row != row; step++)
                    apply(ref_row < row ? 7 : 3);
                if (ref_row != row)
                    $fatal(1, "could not steer the register to row %0d", row);
                apply(q);
                apply(5);
            end
        for (int row = 0; row < 12; row++)
            for (int q = 0; q <= 10; q++)
                if (!covered[row][q])
                    $fatal(1, "table entry row %0d q %0d never applied", row, q);
    endtask

    // Full-scale shifts driven into both ends of the register
    localparam int RIDE [8] = '{10, 9, 8, 7, 10, 10, 9, 7};

    task automatic override_ends();
        for (int start = 0; start < 12; start++) begin
            release_reset(1);
            for (int step = 0; step < 12 && ref_row != start; step++)
                apply(ref_row < start ? 7 : 3);
            foreach (RIDE[k])
                apply(RIDE[k]);
            expect_equal("row at the top end", ROW_TOP, ref_row);
            foreach (RIDE[k])
                apply(10 - RIDE[k]);
            expect_equal("row at the bottom end", ROW_BOTTOM, ref_row);
            foreach (RIDE[k])
                apply(RIDE[k]);
        end
    endtask

    // Each detector, its blanking and its restart row
    task automatic auto_resets();
        // four +5: blanked until 64, restart at +11, blanked again after
        release_reset(2);
        script.delete();
        fill(10, 65); fill(5, 2); fill(10, 70);
        play(137);
        expect_rises("four +5", " 64 130");
        expect_equal("int_rst one cycle after the fire", 1, trace_rst[65]);
        expect_equal("code after the release, +5 history", 27, trace_dout[66]);

        // four -5
        release_reset(2);
        script.delete();
        fill(0, 65); fill(5, 2); fill(0, 70);
        play(137);
        expect_rises("four -5", " 64 130");
        expect_equal("int_rst one cycle after the fire", 1, trace_rst[65]);
        expect_equal("code after the release, -5 history", 5, trace_dout[66]);

        // swing up and down, restart at +1
        release_reset(2);
        script.delete();
        fill(5, 70); fill(0, 1); fill(5, 1); fill(10, 1); fill(5, 3);
        fill(5, 60); fill(10, 1); fill(5, 1); fill(0, 1); fill(5, 3);
        play(142);
        expect_rises("swing up, then down", " 72 138");
        expect_equal("code after the release, swing up", 17, trace_dout[74]);
        expect_equal("code after the release, swing down", 17, trace_dout[140]);

        release_reset(2);
        script.delete();
        fill(5, 70); fill(10, 1); fill(5, 1); fill(0, 1); fill(5, 3);
        play(76);
        expect_rises("swing down", " 72");
        expect_equal("code after the release, swing down", 17, trace_dout[74]);

        // the swing after the first restart lies in the new blanking
        release_reset(2);
        script.delete();
        fill(5, 70); fill(0, 1); fill(5, 1); fill(10, 1); fill(5, 5);
        fill(10, 1); fill(5, 1); fill(0, 1); fill(5, 60);
        play(141);
        expect_rises("swing inside the blanking", " 72");

        // four in a row that ends in the last blanked cycle, and one later
        release_reset(2);
        script.delete();
        fill(5, 60); fill(10, 4); fill(5, 40);
        play(104);
        expect_rises("four +5 ending at 63", "");

        release_reset(2);
        script.delete();
        fill(5, 61); fill(10, 4); fill(5, 40);
        play(105);
        expect_rises("four +5 ending at 64", " 64");

        release_reset(2);
        script.delete();
        fill(5, 61); fill(0, 4); fill(5, 40);
        play(105);
        expect_rises("four -5 ending at 64", " 64");

        release_reset(2);
        script.delete();
        fill(5, 40); fill(0, 1); fill(5, 1); fill(10, 1); fill(5, 40);
        play(83);
        expect_rises("swing at 42", "");

        // no fire: swings one or three cycles apart, three in a row
        release_reset(2);
        script.delete();
        fill(5, 70); fill(0, 1); fill(10, 1); fill(5, 4);
        fill(10, 1); fill(0, 1); fill(5, 4);
        fill(0, 1); fill(5, 2); fill(10, 1); fill(5, 4);
        fill(10, 3); fill(5, 1); fill(10, 3); fill(5, 4);
        fill(0, 3); fill(7, 1); fill(0, 3); fill(5, 4);
        play(112);
        expect_rises("swings apart by one or three, three in a row", "");
    endtask

    // Test mode outputs, entry and exit
    task automatic test_mode();
        release_reset(2);
        for (int k = 0; k < 20; k++)
            apply(3 + below(5));

        tm = 1'b1;
        for (int k = 0; k < 24; k++) begin
            th = 10'(draw());
            cycle();
            expect_equal("therm in test mode", int'(th), int'(seen.therm));
        end
        for (int q = 0; q <= 10; q++) begin
            th = code_of(q);
            cycle();
            expect_equal("dout in test mode", q + 11, int'(seen.dout));
        end

        // exit with +5 held: a release, so blanked and then four +5
        tm = 1'b0;
        script.delete();
        fill(5, 1); fill(10, 70);
        play(71);
        expect_equal("code after test mode", 17, trace_dout[0]);
        expect_rises("after test mode", " 64");

        // test mode over the auto-reset cycles
        tm = 1'b1;
        apply(5);
        tm = 1'b0;
        script.delete();
        fill(0, 65);
        play(65);
        expect_rises("four -5 after test mode", " 64");
        tm = 1'b1;
        apply(5);
        apply(5);
        tm = 1'b0;
        apply(5);
        expect_equal("code after test mode in the reset cycles", 17, int'(seen.dout));

        // test mode and rst_n together
        rst_n = 1'b0;
        tm    = 1'b1;
        apply(10);
        apply(0);
        rst_n = 1'b1;
        apply(4);
        tm = 1'b0;
        for (int k = 0; k < 20; k++)
            apply(below(11));
    endtask

    // rst_n in the middle of a run
    task automatic reset_midway();
        release_reset(2);
        for (int k = 0; k < 30; k++)
            apply(4 + below(3) + (k % 5 == 0 ? 4 : 0));

        rst_n = 1'b0;
        apply(10);
        rst_n = 1'b1;
        script.delete();
        fill(5, 1); fill(10, 70);
        play(71);
        expect_equal("code after rst_n", 17, trace_dout[0]);
        expect_rises("after rst_n in a run", " 64");

        // rst_n in the reset cycles of an auto-reset
        release_reset(1);
        script.delete();
        fill(10, 65);
        play(65);
        expect_rises("four +5 before rst_n", " 64");
        rst_n = 1'b0;
        apply(10);
        rst_n = 1'b1;
        apply(5);
        expect_equal("code after rst_n in the reset cycles", 17, int'(seen.dout));
        for (int k = 0; k < 80; k++)
            apply(below(11));
    endtask

    // Every single-bit error of every thermometer code, free-running and in
    // test mode. A bubble two or more bits from the edge must vanish.
    task automatic bubbles();
        for (int mode = 0; mode < 2; mode++) begin
            release_reset(1);
            tm = 1'(mode);
            for (int q = 0; q <= 10; q++)
                for (int k = 0; k < 10; k++) begin
                    if (mode == 0 && (10 * q + k) % 25 == 24)
                        release_reset(1);
                    th = code_of(q) ^ (10'd1 << k);
                    cycle();
                    if (mode == 1 && (k <= q - 3 || k >= q + 2))
                        expect_equal($sformatf("bubble at bit %0d of code %0d", k, q),
                                     q + 11, int'(seen.dout));
                    th = code_of(5);
                    cycle();
                end
        end
        tm = 1'b0;
    endtask

    // Seeded random codes: clean codes, bubbles, arbitrary words, a slow
    // walk, and rare rst_n and test mode.
    task automatic random_codes(input int length);
        int walk, kind, test_left;
        walk = 5;
        test_left = 0;
        release_reset(2);
        for (int k = 0; k < length; k++) begin
            rst_n = below(200) != 0;
            if (test_left == 0 && below(150) == 0)
                test_left = 1 + below(8);
            tm = test_left != 0;
            if (test_left != 0)
                test_left--;
            kind = below(20);
            if (k % 1000 >= 500) begin
                walk += below(3) - 1;
                walk = walk < 0 ? 0 : walk > 10 ? 10 : walk;
                th = code_of(walk);
            end else if (kind < 14)
                th = code_of(below(11));
            else if (kind < 18)
                th = code_of(below(11)) ^ (10'd1 << below(10));
            else
                th = 10'(draw());
            cycle();
        end
        rst_n = 1'b1;
        tm    = 1'b0;
    endtask

    // The real-number loop with held inputs and tones, the reference
    // following the thermometer code at the controller's th port
    int levels_seen [11];
    int loop_resets;

    task automatic loop_run(input real amplitude, input real offset, input real frequency,
                            input int length);
        logic last;
        through_loop = 1'b1;
        rst_n = 1'b0;
        tm    = 1'b0;
        x     = offset;
        repeat (3) cycle();
        rst_n = 1'b1;
        last  = 1'b1;
        for (int k = 0; k < length; k++) begin
            x = offset + amplitude * $sin(2.0 * 3.14159265358979 * frequency * real'(k));
            cycle();
            levels_seen[votes(loop.ctrl.th)]++;
            if (seen.int_rst && !last)
                loop_resets++;
            last = seen.int_rst;
        end
        through_loop = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        int total;
        state = SEED;
        shown = 0;
        followed = 0;
        through_loop = 1'b0;
        foreach (failures[k]) begin
            failures[k] = 0;
            cycles[k] = 0;
        end

        now = 0; table_rows();
        now = 1; override_ends();
        now = 2; auto_resets();
        now = 3; test_mode();
        now = 4; reset_midway();
        now = 5; bubbles();
        now = 6; random_codes(4000);

        now = 7;
        loop_resets = 0;
        for (int k = 0; k < 10; k++)
            loop_run(0.0, uniform(-15.5, 15.5), 0.0, 300);
        loop_run(0.0, 21.0, 0.0, 300);
        loop_run(0.0, -21.0, 0.0, 300);
        if (loop_resets == 0)
            $fatal(1, "the loop beyond full scale never reset");

        now = 8;
        for (int k = 0; k < 8; k++)
            loop_run(uniform(4.0, 15.0), 0.0, uniform(0.004, 0.12), 400);
        loop_run(18.0, 0.0, 0.05, 400);

        if (followed != cycles[7] + cycles[8])
            $fatal(1, "%0d loop cycles followed the loop's controller, %0d ran",
                   followed, cycles[7] + cycles[8]);
        for (int q = 0; q <= 10; q++)
            if (levels_seen[q] == 0)
                $fatal(1, "the loop never reached quantizer level %0d", q);

        total = 0;
        foreach (failures[k]) begin
            if (cycles[k] == 0)
                $fatal(1, "sequence %s ran no cycles", names[k]);
            $display("sequence %-10s cycles %6d failures %0d", names[k], cycles[k], failures[k]);
            total += failures[k];
        end
        $display("failures = %0d", total);
        $finish;
    end

endmodule
