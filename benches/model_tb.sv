// =============================================================================
// model_tb.sv : model frequency at codes 0, 16 and 31
// =============================================================================

`timescale 1ns/1ps

module model_tb;

    localparam int SETTLE  = 4;     // periods skipped after EN
    localparam int PERIODS = 20;    // periods averaged

    real        vdd;
    real        temp;
    logic       en   = 1'b0;
    logic [4:0] trim = 5'd0;
    logic       clk;
    string      params;
    real        grid_vdd [3]  = '{1.1, 1.2, 1.32};
    real        grid_temp [3] = '{-40.0, 27.0, 85.0};

    tansy_model model (
        .vdd  (vdd),
        .temp (temp),
        .en   (en),
        .trim (trim),
        .clk  (clk)
    );

    // one code from its own EN step
    task automatic measure(input logic [4:0] code);
        realtime enabled, first, last;
        en   = 1'b0;
        trim = code;
        #1000;
        en      = 1'b1;
        enabled = $realtime;
        @(posedge clk);
        $display("model_first_edge_us_code%0d = %.4f", code, ($realtime - enabled) / 1000.0);
        repeat (SETTLE) @(posedge clk);
        first = $realtime;
        repeat (PERIODS) @(posedge clk);
        last = $realtime;
        $display("model_f_mhz_code%0d = %.6f", code, PERIODS / (last - first) * 1.0e3);
    endtask

    initial begin
        if (!$value$plusargs("params=%s", params) || !$value$plusargs("vdd=%f", vdd)
            || !$value$plusargs("temp=%f", temp))
            $fatal(1, "model_tb: +params, +vdd and +temp are needed");
        model.load(params);
        measure(5'd0);
        measure(5'd16);
        measure(5'd31);

        // steady frequency across the supply and temperature range
        foreach (grid_vdd[v])
            foreach (grid_temp[t]) begin
                vdd  = grid_vdd[v];
                temp = grid_temp[t];
                #1;
                $display("grid %.2f %.1f %.6f %.6f %.6f", vdd, temp, model.frequency(5'd0) / 1.0e6,
                         model.frequency(5'd16) / 1.0e6, model.frequency(5'd31) / 1.0e6);
            end
        $display("model_tb done");
        $finish;
    end

endmodule
