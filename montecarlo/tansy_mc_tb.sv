// =============================================================================
// tansy_mc_tb.sv : trim search on each virtual part in turn
// =============================================================================

`timescale 1ns/1ps

module tansy_mc_tb;

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam real TCLK_NS      = 1000.0;
    localparam int  SEARCH_LIMIT = 300;     // tclk periods
    localparam int  RESET_HOLD   = 3;       // tclk periods

    // -------------------------------------------------------------------------
    // Model and controller
    // -------------------------------------------------------------------------

    real        vdd  = 1.2;
    real        temp = 27.0;
    logic       en        = 1'b0;
    logic       clk_osc;
    logic       tclk      = 1'b0;
    logic       rst_n     = 1'b0;
    logic       test_mode = 1'b1;
    logic [4:0] trim;
    logic [4:0] fuse_out;
    logic       done;
    logic       no_clock;

    tansy_model model (
        .vdd  (vdd),
        .temp (temp),
        .en   (en),
        .trim (trim),
        .clk  (clk_osc)
    );

    tansy_trim controller (
        .clk_osc   (clk_osc),
        .tclk      (tclk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .fuse_in   (5'd0),
        .trim      (trim),
        .fuse_out  (fuse_out),
        .done      (done),
        .no_clock  (no_clock)
    );

    always #(TCLK_NS / 2.0) tclk = ~tclk;

    // -------------------------------------------------------------------------
    // Parts
    // -------------------------------------------------------------------------

    string folder;
    int    count;

    // code and count of every window of the search
    logic [4:0] window_code;
    string      windows;
    int         window_count;

    always @(posedge controller.gate)
        window_code = trim;

    always @(posedge tclk)
        if (controller.state == 3'd3 && controller.returned) begin
            windows = {windows, $sformatf(" %0d:%0d", window_code, controller.edges)};
            window_count++;
        end

    // The controller is held in reset and the model disabled while a part's
    // file is loaded, so no ramp runs across two parts.
    task automatic search(input int part);
        bit    seen;
        int    periods;
        string path;
        string line;

        en    = 1'b0;
        rst_n = 1'b0;
        @(posedge tclk);
        path = $sformatf("%s/part%04d.params", folder, part);
        model.load(path);
        en = 1'b1;
        repeat (RESET_HOLD) @(posedge tclk);
        windows      = "";
        window_count = 0;
        #137 rst_n = 1'b1;

        seen    = 1'b0;
        periods = 0;
        while (!seen && periods < SEARCH_LIMIT) begin
            @(posedge tclk);
            #1 seen = done;
            periods++;
        end

        line = $sformatf("part %0d done %0d no_clock %0d code %0d periods %0d windows %0d%s f",
                         part, seen, no_clock, fuse_out, periods, window_count, windows);
        for (int code = 0; code < 32; code++)
            line = {line, $sformatf(" %.9e", model.frequency(code[4:0]))};
        $display("%s", line);
    endtask

    initial begin
        if (!$value$plusargs("parts=%s", folder))
            $fatal(1, "no +parts=FOLDER");
        if (!$value$plusargs("count=%d", count) || count < 1)
            $fatal(1, "no +count=N");

        for (int part = 0; part < count; part++)
            search(part);

        $display("parts %0d", count);
        $finish(0);
    end

endmodule
