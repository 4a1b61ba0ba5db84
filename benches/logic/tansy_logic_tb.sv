// =============================================================================
// tansy_logic_tb.sv : trim controller around the oscillator model
// =============================================================================

`timescale 1ns/1ps

module tansy_logic_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real TCLK_NS      = 1000.0;
    localparam real TARGET_HZ    = 2.0e6;
    localparam real STEP_PCT     = 100.0 / 64.0;   // two edges in 128
    localparam real LIMIT_PCT    = 2.8;
    localparam int  SEARCH_LIMIT = 300;            // tclk periods
    localparam int  STOP_LIMIT   = 40;             // tclk periods
    localparam int  RUN_LIMIT    = 20000;          // tclk periods, whole bench

    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] WINDOW = 3'd2;
    localparam logic [2:0] DRAIN  = 3'd3;

    localparam int FREEZE_HIGH = 0;
    localparam int FREEZE_LOW  = 1;
    localparam int EN_LOW      = 2;

    // -------------------------------------------------------------------------
    // Synthetic parameter sets
    // -------------------------------------------------------------------------

    // Every set has these values and flat supply and temperature tables.
    // Only c_ramp moves, to place 2.00 MHz where a case needs it.
    localparam real I_BASE   = 0.72e-6;
    localparam real I_UNIT   = 17.9e-9;
    localparam real VREF     = 0.40;
    localparam real C_SKEW   = 1.012;          // ramp 2 against ramp 1
    localparam real TD_FIXED = 15.0e-9;
    localparam real TD_RAMP  = 6.5e-9;         // at 1 V/us
    localparam real TD_SKEW  = 1.04;           // side 2 against side 1
    localparam real T_START  = 0.3e-6;
    localparam real BEYOND   = 0.03;           // 2.00 MHz outside codes 0 and 31

    // Case codes -1 and 32 put 2.00 MHz below code 0 and above code 31.
    localparam int BELOW_RANGE = -1;
    localparam int ABOVE_RANGE = 32;

    // -------------------------------------------------------------------------
    // Device under test and oscillator
    // -------------------------------------------------------------------------

    real        vdd       = 1.2;
    real        temp      = 27.0;
    logic       en        = 1'b0;
    logic       osc_clk;
    logic       clk_osc;
    logic       tclk      = 1'b0;
    logic       rst_n     = 1'b1;
    logic       test_mode = 1'b1;
    logic [4:0] fuse_in   = 5'd0;
    logic [4:0] trim;
    logic [4:0] fuse_out;
    logic       done;
    logic       no_clock;

    tansy_model model (
        .vdd  (vdd),
        .temp (temp),
        .en   (en),
        .trim (trim),
        .clk  (osc_clk)
    );

    // The model can only stop low, through EN, so stops at a chosen level
    // freeze clk_osc here. The level is taken while the model already sits
    // there, so a freeze adds no edge.
    logic hold       = 1'b0;
    logic hold_level = 1'b0;

    assign clk_osc = hold ? hold_level : osc_clk;

    tansy_trim dut (
        .clk_osc   (clk_osc),
        .tclk      (tclk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .fuse_in   (fuse_in),
        .trim      (trim),
        .fuse_out  (fuse_out),
        .done      (done),
        .no_clock  (no_clock)
    );

    always #(TCLK_NS / 2.0) tclk = ~tclk;

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    string folder;
    int    checks   = 0;
    int    failures = 0;
    int    cases    = 0;
    int    searches = 0;
    int    nearest  = 0;
    int    windows  = 0;

    always @(posedge dut.gate)
        windows++;

    task automatic check(input bit condition, input string name);
        checks++;
        if (condition) begin
            $display("PASS  %s", name);
        end else begin
            failures++;
            $display("FAIL  %s", name);
        end
    endtask

    // Reduction XOR is used because $isunknown of a concatenation reports
    // known vectors as unknown in Icarus 13.
    function automatic bit outputs_known();
        return (^{trim, fuse_out, done, no_clock}) !== 1'bx;
    endfunction

    // -------------------------------------------------------------------------
    // Set arithmetic
    // -------------------------------------------------------------------------

    function automatic real half_period(input real capacitance, input real current,
                                        input real fixed, input real ramp);
        real slope;
        slope = current / capacitance;
        return capacitance * VREF / current + fixed + ramp * $sqrt(1.0e6 / slope);
    endfunction

    function automatic real set_frequency(input real capacitance, input int code);
        real current;
        current = I_BASE + I_UNIT * code;
        return 1.0 / (half_period(capacitance, current, TD_FIXED, TD_RAMP)
                    + half_period(capacitance * C_SKEW, current, TD_FIXED * TD_SKEW,
                                  TD_RAMP * TD_SKEW));
    endfunction

    // Frequency of the place asked for. Inside the range it lies between the
    // midpoints to the neighbours of the code, at a share of that interval.
    // An end code takes its inner step as the missing outer one.
    function automatic real placement(input real capacitance, input int code, input real share);
        real here, below, above;
        if (code == BELOW_RANGE)
            return set_frequency(capacitance, 0) * (1.0 - BEYOND);
        if (code == ABOVE_RANGE)
            return set_frequency(capacitance, 31) * (1.0 + BEYOND);
        here  = set_frequency(capacitance, code);
        below = code > 0  ? set_frequency(capacitance, code - 1) : 2.0 * here - set_frequency(capacitance, 1);
        above = code < 31 ? set_frequency(capacitance, code + 1) : 2.0 * here - set_frequency(capacitance, 30);
        below = 0.5 * (below + here);
        above = 0.5 * (above + here);
        return below + share * (above - below);
    endfunction

    // bisection for c_ramp1, the placement falls as it grows
    function automatic real ramp_capacitance(input int code, input real share);
        real low, high, middle;
        low  = 0.1e-12;
        high = 2.0e-12;
        repeat (80) begin
            middle = 0.5 * (low + high);
            if (placement(middle, code, share) > TARGET_HZ)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    task automatic write_set(input string path, input real capacitance);
        int file;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(file, "# generated by tansy_logic_tb.sv, a synthetic set for the controller bench");
        $fdisplay(file, "vdd0       1.2");
        $fdisplay(file, "temp0      27");
        $fdisplay(file, "i_base     %.9e", I_BASE);
        for (int b = 0; b < 5; b++)
            $fdisplay(file, "i_bit%0d     %.9e", b, I_UNIT * (1 << b));
        $fdisplay(file, "vref       %.9e", VREF);
        $fdisplay(file, "c_ramp1    %.9e", capacitance);
        $fdisplay(file, "c_ramp2    %.9e", capacitance * C_SKEW);
        $fdisplay(file, "td_fixed1  %.9e", TD_FIXED);
        $fdisplay(file, "td_fixed2  %.9e", TD_FIXED * TD_SKEW);
        $fdisplay(file, "td_ramp1   %.9e", TD_RAMP);
        $fdisplay(file, "td_ramp2   %.9e", TD_RAMP * TD_SKEW);
        $fdisplay(file, "t_start    %.9e", T_START);
        $fdisplay(file, "vdd_at     1.1 1.2 1.32");
        $fdisplay(file, "temp_at    -40 27 85");
        $fdisplay(file, "ich_vdd    1 1 1");
        $fdisplay(file, "ich_temp   1 1 1");
        $fdisplay(file, "vref_vdd   1 1 1");
        $fdisplay(file, "vref_temp  1 1 1");
        $fdisplay(file, "td_vdd     1 1 1");
        $fdisplay(file, "td_temp    1 1 1");
        $fclose(file);
    endtask

    // -------------------------------------------------------------------------
    // Model figures
    // -------------------------------------------------------------------------

    function automatic real error_pct(input int code);
        real error;
        error = (model.frequency(code[4:0]) / TARGET_HZ - 1.0) * 100.0;
        return error < 0.0 ? -error : error;
    endfunction

    function automatic int nearest_code();
        int best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if (error_pct(code) < error_pct(best))
                best = code;
        return best;
    endfunction

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    // Loads a set with the controller in reset and the model disabled, so
    // that no ramp runs across the change.
    task automatic load_set(input string name, input int code, input real share);
        string path;
        real   capacitance;
        int    expected;

        rst_n = 1'b0;
        en    = 1'b0;
        hold  = 1'b0;
        capacitance = ramp_capacitance(code, share);
        path = $sformatf("%s/set_%s.txt", folder, name);
        write_set(path, capacitance);
        model.load(path);

        expected = code == BELOW_RANGE ? 0 : code == ABOVE_RANGE ? 31 : code;
        check(nearest_code() == expected,
              $sformatf("set %s: c_ramp1 %.4f pF, 2.00 MHz nearest code %0d (wanted %0d), f0 %.4f MHz, f31 %.4f MHz",
                        name, capacitance * 1.0e12, nearest_code(), expected,
                        model.frequency(5'd0) / 1.0e6, model.frequency(5'd31) / 1.0e6));
    endtask

    // Starts the model and releases reset at an offset from a tclk edge.
    task automatic start_search(input realtime phase, input realtime offset);
        rst_n     = 1'b0;
        hold      = 1'b0;
        en        = 1'b0;
        test_mode = 1'b1;
        #(phase) en = 1'b1;
        repeat (3) @(posedge tclk);
        windows = 0;
        #(offset) rst_n = 1'b1;
    endtask

    task automatic wait_done(input int periods, output bit seen, output real took_us);
        realtime started;

        started = $realtime;
        seen    = done;
        for (int count = 0; count < periods && !seen; count++) begin
            @(posedge tclk);
            #1 seen = done;
        end
        took_us = ($realtime - started) / 1000.0;
    endtask

    // A search that never gets to the trial and state asked for fails the
    // case within a search's time rather than hanging the bench.
    task automatic reach(input string name, input int trial, input logic [2:0] state,
                         output bit reached);
        int wanted;

        wanted = state == SETTLE ? trial - 1 : trial;
        fork
            wait (windows == wanted && dut.state == state);
            #(SEARCH_LIMIT * TCLK_NS);
        join_any
        disable fork;
        reached = windows == wanted && dut.state == state;
        if (!reached)
            check(1'b0, $sformatf("%s: trial %0d never reached state %0d", name, trial, state));
    endtask

    // Judges a finished search against the loaded set. An end case must
    // find its end code. Elsewhere the rising-edge window can tip the
    // choice between two neighbours, so the error may exceed the nearest
    // code's by one count step, up to 2.8%.
    task automatic judge_search(input string name, input int expected_end);
        bit  seen;
        real took;
        int  best;
        bit  good;

        wait_done(SEARCH_LIMIT, seen, took);
        best = nearest_code();
        searches++;
        if (fuse_out == best)
            nearest++;
        if (!outputs_known())
            good = 1'b0;
        else if (expected_end >= 0)
            good = fuse_out == expected_end;
        else
            good = error_pct(fuse_out) <= error_pct(best) + STEP_PCT && error_pct(fuse_out) <= LIMIT_PCT;

        name = $sformatf("%s: code %0d at %.3f%% (nearest %0d at %.3f%%), done after %.1f us",
                         name, fuse_out, error_pct(fuse_out), best, error_pct(best), took);
        check(seen && no_clock === 1'b0, {name, ", done without no_clock"});
        check(good, {name, ", result"});
        check(trim === fuse_out, {name, ", trim equals fuse_out"});
    endtask

    task automatic stop_oscillator(input int how, output realtime stopped_at);
        case (how)
            FREEZE_HIGH: begin
                if (osc_clk !== 1'b1)
                    @(posedge osc_clk);
                hold_level = 1'b1;
                hold       = 1'b1;
            end
            FREEZE_LOW: begin
                if (osc_clk !== 1'b0)
                    @(negedge osc_clk);
                hold_level = 1'b0;
                hold       = 1'b1;
            end
            default:
                en = 1'b0;
        endcase
        stopped_at = $realtime;
    endtask

    task automatic judge_stop(input string name, input realtime stopped_at);
        real after;

        while (done !== 1'b1 && $realtime < stopped_at + STOP_LIMIT * TCLK_NS)
            #10;
        after = ($realtime - stopped_at) / TCLK_NS;
        #1;
        check(done === 1'b1 && no_clock === 1'b1,
              $sformatf("%s: done and no_clock %.1f tclk after the stop", name, after));
        check(outputs_known() && fuse_out === 5'd0 && trim === 5'd0,
              $sformatf("%s: trim and fuse_out at code 0", name));
    endtask

    task automatic stop_case(input string name, input int trial, input logic [2:0] state,
                             input int delay_periods, input int how);
        realtime stopped_at;
        bit      reached;

        cases++;
        start_search(411.0, 0.0);
        reach(name, trial, state, reached);
        if (!reached)
            return;
        repeat (delay_periods) @(posedge tclk);
        #(83.0);
        stop_oscillator(how, stopped_at);
        judge_stop(name, stopped_at);
    endtask

    task automatic reset_case(input string name, input int trial, input logic [2:0] state,
                              input int delay_periods, input realtime assert_offset,
                              input realtime release_offset);
        bit reached;

        cases++;
        start_search(120.0 + release_offset, 0.0);
        reach(name, trial, state, reached);
        if (!reached)
            return;
        repeat (delay_periods) @(posedge tclk);
        #(assert_offset) rst_n = 1'b0;
        #1;
        check(outputs_known() && trim === 5'd0 && fuse_out === 5'd0 && done === 1'b0 && no_clock === 1'b0,
              {name, ": outputs at reset values"});
        repeat (3) @(posedge tclk);
        windows = 0;
        #(release_offset) rst_n = 1'b1;
        judge_search({"search after ", name}, -1);
    endtask

    // With test mode low the search must stay idle and trim must follow
    // fuse_in. Raising test mode again starts a new search.
    task automatic test_mode_case(input string name, input int trial, input logic [2:0] state,
                                  input int delay_periods);
        bit reached;
        bit raised;
        bit followed;

        cases++;
        start_search(300.0, 0.0);
        reach(name, trial, state, reached);
        if (!reached)
            return;
        repeat (delay_periods) @(posedge tclk);
        #(207.0) test_mode = 1'b0;
        raised   = 1'b0;
        followed = 1'b1;
        for (int count = 0; count < SEARCH_LIMIT; count++) begin
            if (count % 20 == 0)
                fuse_in = 5'((count * 13 + 5) % 32);
            @(posedge tclk);
            #1;
            raised   = raised | (done !== 1'b0) | (no_clock !== 1'b0) | (fuse_out !== 5'd0);
            followed = followed & (trim === fuse_in);
        end
        check(!raised, {name, ": no done, no_clock or fuse_out"});
        check(followed, {name, ": trim follows fuse_in"});
        windows   = 0;
        test_mode = 1'b1;
        judge_search("search after test mode is raised again", -1);
    endtask

    // -------------------------------------------------------------------------
    // Watchdog
    // -------------------------------------------------------------------------

    initial begin
        #(RUN_LIMIT * TCLK_NS);
        $display("FAIL  bench did not finish within %0d tclk periods", RUN_LIMIT);
        $fatal(1, "watchdog");
    end

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    initial begin
        bit         followed;
        logic [4:0] result;
        string      name;

        if (!$value$plusargs("folder=%s", folder))
            $fatal(1, "no +folder=PATH for the parameter sets");

        // a search ending at each code
        // The share walks across the interval so that 2.00 MHz lies near
        // either neighbour as well as near the code itself.
        for (int code = 0; code < 32; code++) begin
            real share;
            share = (((code * 7) % 10) + 0.5) / 10.0;
            name  = $sformatf("code%02d", code);
            cases++;
            load_set(name, code, share);
            start_search(37.0 * code, 61.0 * code);
            judge_search($sformatf("search %s, share %.2f", name, share), -1);
        end

        // both ends
        cases++;
        load_set("below", BELOW_RANGE, 0.0);
        start_search(250.0, 500.0);
        judge_search("search with 2.00 MHz 3% below code 0", 0);

        cases++;
        load_set("above", ABOVE_RANGE, 0.0);
        start_search(650.0, 900.0);
        judge_search("search with 2.00 MHz 3% above code 31", 31);

        // stopped oscillator
        load_set("stop", 16, 0.5);

        cases++;
        rst_n = 1'b0;
        en    = 1'b0;
        hold  = 1'b0;
        repeat (3) @(posedge tclk);
        #(290.0) rst_n = 1'b1;
        judge_stop("oscillator never started", $realtime);

        stop_case("stopped high in settle",          2, SETTLE,  0, FREEZE_HIGH);
        stop_case("stopped low in settle by EN",     3, SETTLE,  1, EN_LOW);
        stop_case("stopped high in mid-window",      1, WINDOW, 16, FREEZE_HIGH);
        stop_case("stopped low in mid-window",       4, WINDOW, 16, FREEZE_LOW);
        stop_case("stopped low by EN in mid-window", 5, WINDOW, 20, EN_LOW);
        stop_case("stopped high at window start",    2, WINDOW,  0, FREEZE_HIGH);
        stop_case("stopped low awaiting the gate",   5, DRAIN,   0, FREEZE_LOW);
        stop_case("stopped high in the last window", 6, WINDOW,  8, FREEZE_HIGH);

        // reset in mid-search
        load_set("reset", 21, 0.3);
        reset_case("reset in the third window", 3, WINDOW, 10, 313.0, 170.0);
        reset_case("reset awaiting the neighbour window", 6, DRAIN, 0, 40.0, 650.0);

        // test mode dropped in mid-search
        load_set("test_mode", 9, 0.6);
        test_mode_case("test mode dropped in the second window", 2, WINDOW, 12);

        // fuse path outside test mode
        cases++;
        rst_n     = 1'b0;
        test_mode = 1'b0;
        repeat (3) @(posedge tclk);
        rst_n = 1'b1;
        followed = 1'b1;
        for (int index = 0; index < 32; index++) begin
            fuse_in = 5'((index * 11 + 3) % 32);
            #1;
            followed = followed & (trim === fuse_in);
            repeat (2) @(posedge tclk);
            followed = followed & (trim === fuse_in) & (done === 1'b0) & (fuse_out === 5'd0);
        end
        check(followed, "fuse_in reaches trim outside test mode, all 32 values");

        // second search after reset
        cases++;
        load_set("second", 27, 0.4);
        start_search(510.0, 230.0);
        judge_search("first search before the second", -1);
        repeat (5) @(posedge tclk);
        result    = fuse_out;
        test_mode = 1'b0;
        followed  = 1'b1;
        for (int value = 0; value < 32; value += 7) begin
            fuse_in = 5'(value);
            #1 followed = followed & (trim === fuse_in);
            repeat (3) @(posedge tclk);
            followed = followed & (trim === fuse_in) & (done === 1'b1) & (fuse_out === result);
        end
        check(followed, "test mode released after the result: trim follows fuse_in, result held");
        load_set("second_after", 4, 0.7);
        start_search(130.0, 770.0);
        #1;
        check(done === 1'b0 && fuse_out === 5'd0 && no_clock === 1'b0,
              "second search: reset clears the first result");
        judge_search("second search after reset, new set", -1);

        $display("logic summary: checks = %0d, failures = %0d, cases = %0d, searches = %0d, nearest = %0d",
                 checks, failures, cases, searches, nearest);
        $finish(0);
    end

endmodule
