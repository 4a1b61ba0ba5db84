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
    localparam real WINDOW_NS    = 32000.0;
    localparam int  TARGET_COUNT = 128;            // edges of both kinds in 32 us
    localparam real COUNT_PCT    = 100.0 / 128.0;
    localparam real LIMIT_PCT    = 2.8;
    localparam int  SEARCH_LIMIT = 300;            // tclk periods
    localparam int  STOP_LIMIT   = 40;             // tclk periods
    localparam int  SPLIT_LIMIT  = 6;              // tclk periods
    localparam int  PHASES       = 48;
    localparam int  RUN_LIMIT    = 40000;          // tclk periods, whole bench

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

    // The count cases replace the model by a source of the bench's own whose
    // frequency follows TRIM through a table. Its edges are placed at
    // absolute times with a 50% duty, so 32 us at N / 64 us holds exactly N
    // edges of both kinds at every phase.
    logic    source_on = 1'b0;
    logic    source_clk = 1'b0;
    real     source_hz [32];
    realtime source_next;

    always begin
        wait (source_on);
        while (source_on) begin
            #(source_next - $realtime);
            if (source_on) begin
                source_clk  = ~source_clk;
                source_next = source_next + 0.5e9 / source_hz[trim];
            end
        end
        source_clk = 1'b0;
    end

    assign clk_osc = source_on ? source_clk : hold ? hold_level : osc_clk;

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
    // Scoreboard
    // -------------------------------------------------------------------------

    // The bench counts the clk_osc edges of both kinds that find the
    // controller's gate high, which is what the two synchronised windows
    // count. From its own counts and its own target it predicts each trial
    // code, whether a further window runs and the final code, and compares
    // the controller's count, trim at every opening and the result.
    localparam int TRIALS  = 0;
    localparam int FURTHER = 1;
    localparam int ENDED   = 2;

    int    own_rise    = 0;
    int    own_fall    = 0;
    bit    board_on    = 1'b0;
    int    board_step;
    int    board_code;
    int    board_mask;
    int    board_lower;
    int    board_final;
    int    board_windows;
    bit    board_upper;
    int    board_errors;
    string board_first;
    int    count_at [32];
    int    last_count;
    int    last_rise;

    // bench totals
    int    compared     = 0;
    int    near_target  = 0;    // windows reading 127 or 128
    int    upper_picks  = 0;
    int    zero_upper   = 0;    // upper picks after counting code 0
    int    tie_windows  = 0;    // further windows after a tie
    int    zero_windows = 0;    // further windows at code 0

    always @(posedge dut.gate) begin
        own_rise = 0;
        own_fall = 0;
        if (board_on) begin
            board_windows++;
            if (board_step == ENDED)
                board_error($sformatf("window %0d opened after the predicted end", board_windows));
            else if (trim !== 5'(board_code))
                board_error($sformatf("window %0d at code %0d, predicted %0d", board_windows, trim, board_code));
        end
    end

    always @(posedge clk_osc)
        if (dut.gate === 1'b1)
            own_rise++;

    always @(negedge clk_osc)
        if (dut.gate === 1'b1)
            own_fall++;

    // the controller takes a window's count
    always @(posedge tclk)
        if (dut.state == DRAIN && dut.returned) begin
            last_count = own_rise + own_fall;
            last_rise  = own_rise;
            if (board_on) begin
                compared++;
                if (dut.edges !== 9'(last_count))
                    board_error($sformatf("window %0d counted %0d, the bench %0d", board_windows, dut.edges,
                                          last_count));
                board_result(last_count);
            end
        end

    task automatic board_error(input string text);
        if (board_errors == 0)
            board_first = text;
        board_errors++;
    endtask

    task automatic board_start();
        board_on      = 1'b1;
        board_step    = TRIALS;
        board_code    = 16;
        board_mask    = 16;
        board_final   = -1;
        board_windows = 0;
        board_upper   = 1'b0;
        board_lower   = -1;
        board_errors  = 0;
        board_first   = "";
        foreach (count_at[code])
            count_at[code] = -1;
    endtask

    function automatic int distance(input int count);
        return count > TARGET_COUNT ? count - TARGET_COUNT : TARGET_COUNT - count;
    endfunction

    // The code nearer 128 of lower and lower + 1, from the last counts at
    // each. Both must have been counted in this search.
    task automatic board_pick(input int lower, input bit tie_again, output bit tied);
        int below, above;

        below = count_at[lower];
        above = count_at[lower + 1];
        tied  = 1'b0;
        if (below < 0 || above < 0) begin
            board_error($sformatf("no count at code %0d or %0d for the final pick", lower, lower + 1));
            board_final = lower;
        end else if (distance(above) < distance(below)) begin
            board_final = lower + 1;
            board_upper = 1'b1;
        end else if (distance(above) > distance(below) || !tie_again) begin
            board_final = lower;
        end else begin
            tied = 1'b1;
        end
    endtask

    task automatic board_result(input int count);
        bit tied;

        count_at[board_code] = count;
        if (count == TARGET_COUNT - 1 || count == TARGET_COUNT)
            near_target++;

        if (board_step == FURTHER) begin
            board_pick(board_lower, 1'b0, tied);
            board_step = ENDED;
        end else if (board_step == ENDED) begin
            board_error("a window result after the predicted end");
        end else begin
            if (count > TARGET_COUNT)
                board_code = board_code & ~board_mask;
            if (board_mask > 1) begin
                board_mask = board_mask >> 1;
                board_code = board_code | board_mask;
            end else if (board_code == 31) begin
                board_final = 31;
                board_step  = ENDED;
            end else if (board_code == 0) begin
                // code 0 was never counted
                board_lower = 0;
                board_step  = FURTHER;
            end else begin
                board_lower = board_code;
                board_pick(board_lower, 1'b1, tied);
                if (tied) begin
                    board_code = board_lower + 1;
                    board_step = FURTHER;
                end else begin
                    board_step = ENDED;
                end
            end
        end
    endtask

    // Judges the controller's result against the prediction, and adds the
    // search to the bench totals.
    task automatic board_judge(input string name);
        int further;

        board_on = 1'b0;
        if (board_step != ENDED)
            board_error("the search ended before the predicted end");
        else if (fuse_out !== 5'(board_final))
            board_error($sformatf("result %0d, predicted %0d", fuse_out, board_final));
        further = board_windows - 5;
        name = $sformatf("%s: scoreboard, %0d windows, predicted code %0d", name, board_windows, board_final);
        if (board_errors != 0)
            name = {name, ", first difference: ", board_first};
        check(board_errors == 0, name);
        if (board_errors == 0 && board_step == ENDED) begin
            if (board_upper)
                upper_picks++;
            if (further > 0 && board_lower == 0) begin
                zero_windows++;
                if (board_final == 1)
                    zero_upper++;
            end else if (further > 0) begin
                tie_windows++;
            end
        end
    endtask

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
        board_start();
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

    // Judges a finished search against the loaded set and the scoreboard.
    // An end case must find its end code. Elsewhere each count of the pair
    // can lie up to one edge from its frequency, so the error may exceed the
    // nearest code's by two counts (1.56%), and 2.8% in all.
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
            good = error_pct(fuse_out) <= error_pct(best) + 2.0 * COUNT_PCT && error_pct(fuse_out) <= LIMIT_PCT;

        name = $sformatf("%s: code %0d at %.3f%% (nearest %0d at %.3f%%), done after %.1f us",
                         name, fuse_out, error_pct(fuse_out), best, error_pct(best), took);
        check(seen && no_clock === 1'b0, {name, ", done without no_clock"});
        check(good, {name, ", result"});
        check(trim === fuse_out, {name, ", trim equals fuse_out"});
        board_judge(name);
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

    task automatic judge_stop(input string name, input realtime stopped_at, input int limit);
        real after;

        while (done !== 1'b1 && $realtime < stopped_at + limit * TCLK_NS)
            #10;
        after = ($realtime - stopped_at) / TCLK_NS;
        #1;
        check(done === 1'b1 && no_clock === 1'b1,
              $sformatf("%s: done and no_clock %.1f tclk after the stop, limit %0d", name, after, limit));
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
        judge_stop(name, stopped_at, STOP_LIMIT);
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
        board_start();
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
        board_start();
        test_mode = 1'b1;
        judge_search("search after test mode is raised again", -1);
    endtask

    // Stops clk_osc at its present level once exactly one of the two
    // synchronised gates has opened, or closed, so that only the other
    // chain's bound can end the search.
    task automatic split_case(input string name, input int trial, input bit at_close);
        realtime stopped_at;
        bit      reached;

        cases++;
        start_search(233.0, 0.0);
        reach(name, trial, WINDOW, reached);
        if (!reached)
            return;
        if (at_close)
            @(negedge dut.gate);
        wait (dut.gate_osc !== dut.gate_osc_fall);
        hold_level = clk_osc;
        hold       = 1'b1;
        stopped_at = $realtime;
        judge_stop(name, stopped_at, SPLIT_LIMIT);
    endtask

    // Hands clk_osc to the bench's source, stopped and low, with the
    // controller in reset.
    task automatic source_start(input realtime phase);
        rst_n     = 1'b0;
        en        = 1'b0;
        hold      = 1'b0;
        test_mode = 1'b1;
        source_on = 1'b0;
        #(1000.0);
        source_clk = 1'b0;
        repeat (2) @(posedge tclk);
        source_next = $realtime + phase;
        source_on   = 1'b1;
    endtask

    // A search against the source with count(code) = at_lower + step *
    // (code - lower), so the search ends at lower and the pair's counts are
    // the same at every phase.
    task automatic count_case(input string name, input int lower, input real at_lower, input real step,
                              input int expected, input int expected_windows);
        bit  seen;
        real took;

        cases++;
        foreach (source_hz[code])
            source_hz[code] = (at_lower + step * (code - lower)) / (2.0 * WINDOW_NS * 1.0e-9);
        source_start(87.3);
        repeat (3) @(posedge tclk);
        windows = 0;
        board_start();
        rst_n = 1'b1;
        wait_done(SEARCH_LIMIT, seen, took);
        name = $sformatf("%s: count %.0f at code %0d, step %.0f: code %0d in %0d windows after %.1f us",
                         name, at_lower, lower, step, fuse_out, windows, took);
        check(seen && no_clock === 1'b0 && fuse_out === 5'(expected) && windows == expected_windows,
              $sformatf("%s, wanted code %0d in %0d windows", name, expected, expected_windows));
        board_judge(name);
        source_on = 1'b0;
    endtask

    // The first window at 2.016 MHz, 64.512 periods in 32 us, at phases
    // spread over one period. Both counts together must read 129 or 130,
    // where twice the rising count reads 128 at about half of the phases.
    task automatic phase_sweep();
        real period;
        int  reads [3];
        int  doubled_128;
        int  mismatches;
        bit  dropped;

        cases++;
        foreach (source_hz[code])
            source_hz[code] = 2.016e6;
        period      = 1.0e9 / 2.016e6;
        reads       = '{0, 0, 0};
        doubled_128 = 0;
        mismatches  = 0;
        dropped     = 1'b1;
        for (int index = 0; index < PHASES; index++) begin
            source_start(3.1 + period * index / PHASES);
            repeat (3) @(posedge tclk);
            windows = 0;
            board_start();
            rst_n = 1'b1;
            wait (windows == 1);
            @(negedge dut.gate);
            wait (dut.state == SETTLE);
            #1;
            if (last_count >= 128 && last_count <= 130)
                reads[last_count - 128]++;
            if (2 * last_rise == 128)
                doubled_128++;
            mismatches += board_errors;
            dropped &= trim === 5'd8;
            board_on = 1'b0;
        end
        source_on = 1'b0;
        check(reads[1] + reads[2] == PHASES && mismatches == 0 && dropped,
              $sformatf({"2.016 MHz over %0d phases: 129 at %0d, 130 at %0d, 128 at %0d, other %0d, ",
                         "controller differs %0d times, bit 4 dropped every time %0d; twice the rising ",
                         "count read 128 at %0d"}, PHASES, reads[1], reads[2], reads[0],
                        PHASES - reads[0] - reads[1] - reads[2], mismatches, dropped, doubled_128));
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
        judge_stop("oscillator never started", $realtime, STOP_LIMIT);

        stop_case("stopped high in settle",          2, SETTLE,  0, FREEZE_HIGH);
        stop_case("stopped low in settle by EN",     3, SETTLE,  1, EN_LOW);
        stop_case("stopped high in mid-window",      1, WINDOW, 16, FREEZE_HIGH);
        stop_case("stopped low in mid-window",       4, WINDOW, 16, FREEZE_LOW);
        stop_case("stopped low by EN in mid-window", 5, WINDOW, 20, EN_LOW);
        stop_case("stopped high at window start",    2, WINDOW,  0, FREEZE_HIGH);
        stop_case("stopped low awaiting the gate",   5, DRAIN,   0, FREEZE_LOW);
        stop_case("stopped high in the fifth window", 5, WINDOW,  8, FREEZE_HIGH);

        split_case("stopped with one chain opened",  1, 1'b0);
        split_case("stopped with one chain opened in the fourth window", 4, 1'b0);
        split_case("stopped with one chain closed",  2, 1'b1);
        split_case("stopped with one chain closed in the fifth window", 5, 1'b1);

        // The further window runs only when the search ends at code 0 or on
        // a tie, so these cases use a set that ends at code 0.
        load_set("stop_zero", BELOW_RANGE, 0.0);
        stop_case("stopped high in the further window", 6, WINDOW, 8, FREEZE_HIGH);

        // reset in mid-search
        load_set("reset", 21, 0.3);
        reset_case("reset in the third window", 3, WINDOW, 10, 313.0, 170.0);
        load_set("reset_zero", 0, 0.8);
        reset_case("reset awaiting the further window", 6, DRAIN, 0, 40.0, 650.0);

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

        // sets that want the upper code of the pair
        // 2.00 MHz lies a tenth of the interval above the lower midpoint, so
        // the code below is usually the search's lower code.
        for (int code = 3; code < 31; code += 9) begin
            name = $sformatf("upper%02d", code);
            cases++;
            load_set(name, code, 0.1);
            start_search(53.0 * code, 29.0 * code);
            judge_search($sformatf("search %s, share 0.10", name), -1);
        end

        // count cases against the bench's source
        count_case("upper code of the pair",  13, 126.0, 3.0, 14, 5);
        count_case("upper code after code 0",  0, 126.0, 3.0,  1, 6);
        count_case("lower code of the pair",  13, 128.0, 2.0, 13, 5);
        count_case("a tie counted again",     20, 127.0, 2.0, 20, 6);
        count_case("every bit kept",          31, 120.0, 2.0, 31, 5);
        phase_sweep();

        // scoreboard coverage
        // A planted slip of the pick or the target shows only in windows and
        // picks of these kinds, so each must have occurred.
        check(compared > 0, $sformatf("scoreboard compared %0d windows", compared));
        check(near_target > 0, $sformatf("%0d windows read 127 or 128", near_target));
        check(upper_picks > 0, $sformatf("%0d searches took the upper code of the pair", upper_picks));
        check(zero_upper > 0, $sformatf("%0d of %0d further windows at code 0 led to code 1", zero_upper,
                                        zero_windows));
        check(tie_windows > 0, $sformatf("%0d further windows after a tie", tie_windows));

        $display("logic summary: checks = %0d, failures = %0d, cases = %0d, searches = %0d, nearest = %0d",
                 checks, failures, cases, searches, nearest);
        $display("logic scoreboard: windows = %0d, near_target = %0d, upper_picks = %0d, zero_windows = %0d, zero_upper = %0d, tie_windows = %0d",
                 compared, near_target, upper_picks, zero_windows, zero_upper, tie_windows);
        $finish(0);
    end

endmodule
