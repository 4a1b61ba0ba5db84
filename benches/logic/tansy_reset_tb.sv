// =============================================================================
// tansy_reset_tb.sv : trim controller outputs after reset from X
// =============================================================================

`timescale 1ns/1ps

module tansy_reset_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real TCLK_NS    = 1000.0;
    localparam real SAMPLE_NS  = 50.0;
    localparam int  WATCH      = 300;       // tclk periods after release
    localparam int  RUN_LIMIT  = 5000;      // tclk periods, whole test
    localparam int  OUTPUTS    = 12;

    localparam logic [2:0] WINDOW = 3'd2;
    localparam logic [2:0] DRAIN  = 3'd3;

    // -------------------------------------------------------------------------
    // Devices under test
    // -------------------------------------------------------------------------

    // Three controllers start from X: one clocked by the model, one whose
    // clk_osc never leaves 0 and one whose clk_osc never leaves 1. Without
    // an edge only the asynchronous reset can clear the oscillator domain.
    real        vdd       = 1.2;
    real        temp      = 27.0;
    logic       en        = 1'b0;
    logic       osc_clk;
    logic       clk_osc;
    logic       tclk      = 1'b0;
    logic       test_mode = 1'b1;
    logic [4:0] fuse_in   = 5'b10101;
    logic       rst_n [3] = '{1'bx, 1'bx, 1'bx};

    logic [4:0] trim     [3];
    logic [4:0] fuse_out [3];
    logic       done     [3];
    logic       no_clock [3];

    logic hold       = 1'b0;
    logic hold_level = 1'b0;

    assign clk_osc = hold ? hold_level : osc_clk;

    tansy_model model (
        .vdd  (vdd),
        .temp (temp),
        .en   (en),
        .trim (trim[0]),
        .clk  (osc_clk)
    );

    tansy_trim running (
        .clk_osc   (clk_osc),
        .tclk      (tclk),
        .rst_n     (rst_n[0]),
        .test_mode (test_mode),
        .fuse_in   (fuse_in),
        .trim      (trim[0]),
        .fuse_out  (fuse_out[0]),
        .done      (done[0]),
        .no_clock  (no_clock[0])
    );

    tansy_trim stopped_low (
        .clk_osc   (1'b0),
        .tclk      (tclk),
        .rst_n     (rst_n[1]),
        .test_mode (test_mode),
        .fuse_in   (fuse_in),
        .trim      (trim[1]),
        .fuse_out  (fuse_out[1]),
        .done      (done[1]),
        .no_clock  (no_clock[1])
    );

    tansy_trim stopped_high (
        .clk_osc   (1'b1),
        .tclk      (tclk),
        .rst_n     (rst_n[2]),
        .test_mode (test_mode),
        .fuse_in   (fuse_in),
        .trim      (trim[2]),
        .fuse_out  (fuse_out[2]),
        .done      (done[2]),
        .no_clock  (no_clock[2])
    );

    always #(TCLK_NS / 2.0) tclk = ~tclk;

    // -------------------------------------------------------------------------
    // Unknown output bits
    // -------------------------------------------------------------------------

    string folder;
    int    scenarios = 0;
    int    samples   = 0;
    int    unknowns  = 0;

    // Bits are tested one at a time because $isunknown of a concatenation
    // reports known vectors as unknown in Icarus 13.
    function automatic logic [OUTPUTS-1:0] unknown_bits(input int unit);
        logic [OUTPUTS-1:0] word;
        logic [OUTPUTS-1:0] mask;
        word = {trim[unit], fuse_out[unit], done[unit], no_clock[unit]};
        for (int b = 0; b < OUTPUTS; b++)
            mask[b] = word[b] !== 1'b0 && word[b] !== 1'b1;
        return mask;
    endfunction

    // Samples one controller while its reset is held and after the release,
    // and counts each output bit that is X or Z in any sample.
    task automatic watch_reset(input string name, input int unit, input realtime assert_offset,
                               input realtime release_offset);
        logic [OUTPUTS-1:0] seen;
        int                 count;

        seen  = '0;
        count = 0;
        #(assert_offset) rst_n[unit] = 1'b0;
        repeat (3 * TCLK_NS / SAMPLE_NS) begin
            #(SAMPLE_NS);
            seen = seen | unknown_bits(unit);
            count++;
        end
        #(release_offset) rst_n[unit] = 1'b1;
        repeat (WATCH * TCLK_NS / SAMPLE_NS) begin
            #(SAMPLE_NS);
            seen = seen | unknown_bits(unit);
            count++;
        end

        scenarios++;
        samples  += count;
        unknowns += $countones(seen);
        $display("reset %s: %0d unknown output bits in %0d samples (mask %012b), done %b, no_clock %b, trim %05b",
                 name, $countones(seen), count, seen, done[unit], no_clock[unit], trim[unit]);
    endtask

    // The test shows nothing unless the controller really starts from X.
    task automatic require_unknown(input string name, input int unit);
        if (unknown_bits(unit) == '0) begin
            $display("ERROR  %s: outputs are known before reset, so the test cannot start from X", name);
            $fatal(1, "no X before reset");
        end
    endtask

    task automatic require_waiting(input string name);
        if (running.state != DRAIN || running.returned) begin
            $display("ERROR  %s: the controller is not awaiting the gate when reset comes", name);
            $fatal(1, "not in DRAIN");
        end
    endtask

    task automatic write_set(input string path);
        int file;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(file, "# generated by tansy_reset_tb.sv, a synthetic set for the reset test");
        $fdisplay(file, "i_base     0.72e-6");
        $fdisplay(file, "i_bit0     17.9e-9");
        $fdisplay(file, "i_bit1     35.8e-9");
        $fdisplay(file, "i_bit2     71.6e-9");
        $fdisplay(file, "i_bit3     143.2e-9");
        $fdisplay(file, "i_bit4     286.4e-9");
        $fdisplay(file, "vref       0.4");
        $fdisplay(file, "c_ramp1    0.55e-12");
        $fdisplay(file, "c_ramp2    0.556e-12");
        $fdisplay(file, "td_fixed1  15e-9");
        $fdisplay(file, "td_fixed2  15.6e-9");
        $fdisplay(file, "td_ramp1   6.5e-9");
        $fdisplay(file, "td_ramp2   6.8e-9");
        $fdisplay(file, "t_start    0.3e-6");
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

    // Freezes clk_osc at a level that the model already holds, so no edge
    // is added.
    task automatic freeze(input logic level);
        if (osc_clk !== level)
            @(osc_clk);
        hold_level = level;
        hold       = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Watchdog
    // -------------------------------------------------------------------------

    initial begin
        #(RUN_LIMIT * TCLK_NS);
        $display("ERROR  reset test did not finish within %0d tclk periods", RUN_LIMIT);
        $fatal(1, "watchdog");
    end

    // -------------------------------------------------------------------------
    // Test sequence
    // -------------------------------------------------------------------------

    initial begin
        string path;

        if (!$value$plusargs("folder=%s", folder))
            $fatal(1, "no +folder=PATH for the parameter set");
        path = {folder, "/set_reset.txt"};
        write_set(path);
        model.load(path);
        en = 1'b1;

        // power-up from X
        // rst_n floats at X for a while with both clocks running, so the
        // flops stay at X until reset is asserted.
        repeat (20) @(posedge tclk);
        require_unknown("power-up, oscillator running", 0);
        require_unknown("power-up, clk_osc held low", 1);
        require_unknown("power-up, clk_osc held high", 2);

        fork
            watch_reset("power-up, oscillator running", 0, 123.0, 377.0);
            watch_reset("power-up, clk_osc held low",   1, 456.0, 611.0);
            watch_reset("power-up, clk_osc held high",  2, 789.0,  55.0);
        join

        // reset while the returned gate is awaited
        // The oscillator stops inside a window, so the closed gate never
        // comes back and the controller waits in DRAIN when reset arrives.
        rst_n[0] = 1'b0;
        hold     = 1'b0;
        repeat (3) @(posedge tclk);
        rst_n[0] = 1'b1;
        wait (running.state == WINDOW && running.tick == 5'd20);
        freeze(1'b1);
        wait (running.state == DRAIN);
        #(300.0);
        require_waiting("awaiting the gate, clk_osc stopped high");
        watch_reset("awaiting the gate, clk_osc stopped high", 0, 0.0, 222.0);

        hold = 1'b0;
        rst_n[0] = 1'b0;
        repeat (3) @(posedge tclk);
        rst_n[0] = 1'b1;
        wait (running.state == WINDOW && running.tick == 5'd30);
        freeze(1'b0);
        wait (running.state == DRAIN);
        #(1100.0);
        require_waiting("awaiting the gate, clk_osc stopped low");
        watch_reset("awaiting the gate, clk_osc stopped low", 0, 0.0, 640.0);

        $display("reset summary: scenarios = %0d, samples = %0d, unknowns = %0d", scenarios, samples, unknowns);
        $finish(0);
    end

endmodule
