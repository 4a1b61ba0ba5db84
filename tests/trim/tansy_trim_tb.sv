// =============================================================================
// tansy_trim_tb.sv : trim search testbench with behavioural oscillator
// =============================================================================

`timescale 1ns/1ps

module tansy_trim_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real TCLK_NS       = 1000.0;
    localparam real TARGET_HZ     = 2.0e6;
    localparam real RESOLUTION_HZ = TARGET_HZ / 64.0;   // 2 counts in 128
    localparam int  SEARCH_LIMIT  = 300;                // tclk periods
    localparam int  STOP_LIMIT    = 40;                 // tclk periods

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    logic       clk_osc   = 1'b0;
    logic       tclk      = 1'b0;
    logic       rst_n     = 1'b1;
    logic       test_mode = 1'b0;
    logic [4:0] fuse_in   = 5'd0;
    logic [4:0] trim;
    logic [4:0] fuse_out;
    logic       done;
    logic       no_clock;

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
    // Behavioural oscillator
    // -------------------------------------------------------------------------

    int      profile    = 0;
    logic    osc_run    = 1'b0;
    logic    stop_level = 1'b0;
    logic    halted     = 1'b0;
    realtime stopped_at = 0.0;

    function automatic real osc_frequency(input int select, input logic [4:0] code);
        case (select)
            0:       return 1.70e6 * (1.0 + 0.02 * code);
            1:       return 1.42e6 + 26.2e3 * code;
            2:       return 1.50e6 + 15.0e3 * code;
            3:       return 2.10e6 + 20.0e3 * code;
            4:       return 2.005e6;
            default: return 1.00e6;
        endcase
    endfunction

    // A stop request takes effect once the clock reaches stop_level, so the
    // stop itself never adds an edge.
    always begin
        if (osc_run || clk_osc !== stop_level) begin
            halted = 1'b0;
            #(0.5e9 / osc_frequency(profile, trim)) clk_osc = ~clk_osc;
        end else begin
            halted     = 1'b1;
            stopped_at = $realtime;
            wait (osc_run || clk_osc !== stop_level);
        end
    end

    task automatic halt_oscillator(input logic level);
        stop_level = level;
        osc_run    = 1'b0;
        wait (halted && clk_osc === level);
    endtask

    // -------------------------------------------------------------------------
    // Bookkeeping
    // -------------------------------------------------------------------------

    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("PASS  %s", name);
        end else begin
            failed++;
            $display("FAIL  %s", name);
        end
    endtask

    // Reduction XOR is used because $isunknown of a concatenation reports
    // known vectors as unknown in Icarus 13.
    function automatic bit outputs_known();
        return (^{trim, fuse_out, done, no_clock}) !== 1'bx;
    endfunction

    function automatic int best_code(input int select);
        real error;
        real best_error = 1.0e9;
        int  best       = 0;
        for (int code = 0; code < 32; code++) begin
            error = osc_frequency(select, code[4:0]) - TARGET_HZ;
            if (error < 0.0)
                error = -error;
            if (error < best_error) begin
                best_error = error;
                best       = code;
            end
        end
        return best;
    endfunction

    function automatic real code_error(input int select, input logic [4:0] code);
        real error;
        error = osc_frequency(select, code) - TARGET_HZ;
        return error < 0.0 ? -error : error;
    endfunction

    // -------------------------------------------------------------------------
    // Window counts
    // -------------------------------------------------------------------------

    // Each window result is read as the controller takes it, to show that a
    // 2.005 MHz clock (128.32 edges) reads 128 or 129 and never twice a
    // rising count of 65.
    bit watch_counts = 1'b0;
    int counts_seen  = 0;
    int counts_wrong = 0;

    always @(posedge tclk) begin
        if (watch_counts && dut.state == 3'd3 && dut.returned) begin
            counts_seen++;
            if (dut.edges != 9'd128 && dut.edges != 9'd129) begin
                counts_wrong++;
                $display("window count %0d at 2.005 MHz", dut.edges);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    task automatic apply_reset(input realtime release_offset);
        rst_n = 1'b0;
        repeat (3) @(posedge tclk);
        #(release_offset) rst_n = 1'b1;
    endtask

    task automatic wait_done(input int periods, output bit seen);
        seen = 1'b0;
        for (int count = 0; count < periods && !seen; count++) begin
            @(posedge tclk);
            #1 seen = done;
        end
    endtask

    task automatic wait_done_after(input realtime start, input int periods, output bit seen);
        seen = done;
        while (!seen && $realtime < start + periods * TCLK_NS) begin
            #10 seen = done;
        end
    endtask

    task automatic search_case(input int select, input realtime phase);
        bit      seen;
        realtime started;
        realtime took;
        int      best;
        string   name;

        profile    = select;
        test_mode  = 1'b1;
        rst_n      = 1'b0;
        halt_oscillator(1'b0);
        #(phase) osc_run = 1'b1;
        apply_reset(137.0);
        started = $realtime;

        wait_done(SEARCH_LIMIT, seen);
        took = ($realtime - started) / 1000.0;
        best = best_code(select);
        name = $sformatf("profile %0d phase %0.0f ns: code %0d (best %0d), done after %0.1f us",
                         select, phase, fuse_out, best, took);

        check(seen, {name, ", done asserted"});
        check(!no_clock, {name, ", no_clock low"});
        check(code_error(select, fuse_out) <= code_error(select, best[4:0]) + RESOLUTION_HZ,
              {name, ", within resolution"});
        check(took > 180.0 && took < 240.0, {name, ", search time"});

        repeat (20) @(posedge tclk);
        check(trim === fuse_out && done === 1'b1, {name, ", trim held at result"});
    endtask

    task automatic stop_case(input string name, input int trial, input int state_code,
                             input int delay_periods, input logic level);
        bit seen;

        profile    = 0;
        test_mode  = 1'b1;
        osc_run    = 1'b1;
        apply_reset(0.0);

        // reach the requested trial and state, then stop the clock
        repeat (trial) @(posedge dut.gate);
        wait (dut.state == state_code[2:0]);
        repeat (delay_periods) @(posedge tclk);
        halt_oscillator(level);
        #1;

        wait_done_after(stopped_at, STOP_LIMIT, seen);
        check(seen && no_clock === 1'b1,
              $sformatf("clock stopped %s: done and no_clock after %0.1f tclk",
                        name, ($realtime - stopped_at) / TCLK_NS));
        check(outputs_known() && fuse_out === 5'd0,
              $sformatf("clock stopped %s: outputs defined", name));
    endtask

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    initial begin
        bit seen;

        // reset values
        test_mode = 1'b1;
        #5 rst_n = 1'b0;
        #1;
        check(outputs_known() && done === 1'b0 && no_clock === 1'b0 && fuse_out === 5'd0,
              "outputs defined during reset");

        // searches
        search_case(0, 0.0);
        search_case(0, 333.0);
        search_case(0, 771.0);
        search_case(1, 0.0);
        search_case(1, 419.0);
        search_case(2, 0.0);
        search_case(3, 0.0);

        // stopped oscillator
        halt_oscillator(1'b0);
        apply_reset(0.0);
        wait_done_after($realtime, STOP_LIMIT, seen);
        check(seen && no_clock === 1'b1, "clock never started: done and no_clock");

        stop_case("high in settle",        2, 1,  0, 1'b1);
        stop_case("low in settle",         3, 1,  1, 1'b0);
        stop_case("low in mid-window",     1, 2, 16, 1'b0);
        stop_case("high in mid-window",    4, 2, 16, 1'b1);
        stop_case("low after the opening", 3, 2,  5, 1'b0);
        stop_case("high at window start",  2, 2,  0, 1'b1);
        stop_case("low at window end",     5, 3,  0, 1'b0);

        // reset while the closed gate is awaited
        profile = 0;
        osc_run = 1'b1;
        apply_reset(0.0);
        repeat (2) @(posedge dut.gate);
        repeat (10) @(posedge tclk);
        halt_oscillator(1'b1);
        wait (dut.state == 3'd3);
        #200 rst_n = 1'b0;
        #1;
        check(outputs_known() && done === 1'b0 && no_clock === 1'b0 && fuse_out === 5'd0
              && trim === 5'd0, "reset while awaiting the gate: outputs defined");
        osc_run = 1'b1;
        repeat (3) @(posedge tclk);
        rst_n = 1'b1;
        wait_done(SEARCH_LIMIT, seen);
        check(seen && !no_clock && fuse_out === 5'(best_code(0)),
              "search after that reset finds the best code");

        // leaving test mode
        test_mode = 1'b0;
        #1;
        check(trim === fuse_in && fuse_out === 5'(best_code(0)) && done === 1'b1,
              "test mode released: trim follows fuse_in, result held");

        // fuse path
        apply_reset(0.0);
        for (int index = 0; index < 5; index++) begin
            fuse_in = 5'b00001 << index;
            #1 check(trim === fuse_in, $sformatf("fuse_in %05b reaches trim", fuse_in));
        end
        fuse_in = 5'b10110;
        #1 check(trim === 5'b10110, "fuse_in 10110 reaches trim");
        fuse_in = 5'b01101;
        #1 check(trim === 5'b01101, "fuse_in 01101 reaches trim");
        wait_done(SEARCH_LIMIT, seen);
        check(!seen && !no_clock && fuse_out === 5'd0 && trim === 5'b01101,
              "no search outside test mode");

        // count resolution at 2.005 MHz
        test_mode    = 1'b1;
        profile      = 4;
        osc_run      = 1'b1;
        watch_counts = 1'b1;
        apply_reset(211.0);
        wait_done(SEARCH_LIMIT, seen);
        watch_counts = 1'b0;
        check(seen && counts_seen >= 5 && counts_wrong == 0,
              $sformatf("2.005 MHz: %0d windows, each read 128 or 129", counts_seen));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
