// =============================================================================
// tansy_trim.sv : oscillator trim search controller
// =============================================================================

module tansy_trim (
    input  logic       clk_osc,
    input  logic       tclk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic [4:0] fuse_in,
    output logic [4:0] trim,
    output logic [4:0] fuse_out,
    output logic       done,
    output logic       no_clock
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    // The gate crosses two clk_osc flops and two tclk flops in each
    // direction. The four-period return limit therefore needs clk_osc
    // above 1 MHz.
    localparam logic [4:0] SETTLE_LAST  = 5'd1;     // 2 tclk periods
    localparam logic [4:0] WINDOW_LAST  = 5'd31;    // 32 tclk periods
    localparam logic [4:0] RETURN_LAST  = 5'd3;     // 4 tclk periods
    localparam logic [8:0] TARGET_EDGES = 9'd128;   // 2.00 MHz in 32 us
    localparam logic [9:0] PAIR_LIMIT   = 10'd256;  // 2 x TARGET_EDGES

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] WINDOW = 3'd2;
    localparam logic [2:0] DRAIN  = 3'd3;
    localparam logic [2:0] FINISH = 3'd4;

    // -------------------------------------------------------------------------
    // Oscillator domain
    // -------------------------------------------------------------------------

    logic       gate;
    logic       gate_meta;
    logic       gate_osc;
    logic [7:0] rise_count;

    // The raw rst_n is released here without a synchroniser because every
    // flop holds its reset value on the next edges while gate stays low.
    always_ff @(posedge clk_osc or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta  <= 1'b0;
            gate_osc   <= 1'b0;
            rise_count <= 8'd0;
        end else begin
            gate_meta <= gate;
            gate_osc  <= gate_meta;

            // clear on the opening edge, count up to the closing edge
            if (gate_osc) begin
                if (rise_count != 8'hff)
                    rise_count <= rise_count + 8'd1;
            end else if (gate_meta) begin
                rise_count <= 8'd0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Tester clock domain
    // -------------------------------------------------------------------------

    logic       test_meta;
    logic       test_sync;
    logic       back_meta;
    logic       gate_back;

    logic [2:0] state;
    logic [4:0] tick;
    logic       gate_seen;
    logic [4:0] code;
    logic [4:0] bit_mask;
    logic [4:0] lower_code;
    logic [8:0] saved_edges;
    logic [7:0] count_held;

    // synchronisers
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta  <= 1'b0;
            test_sync  <= 1'b0;
            back_meta  <= 1'b0;
            gate_back  <= 1'b0;
            count_held <= 8'd0;
        end else begin
            test_meta  <= test_mode;
            test_sync  <= test_meta;
            back_meta  <= gate_osc;
            gate_back  <= back_meta;
            count_held <= rise_count;
        end
    end

    // window result
    // rise_count crosses domains as a bus into count_held, which has no logic
    // in front of it, so a count that moves while the window is open never
    // reaches the search logic as a glitch. The search reads count_held only
    // once the closed gate has come back through back_meta and gate_back, at
    // least a tclk period after the count's last change, so the path is a
    // false path for STA. The gate opens and closes on rising edges, which
    // makes the count of both edges exactly twice the rising count.
    logic       returned;
    logic       timed_out;
    logic [8:0] edges;
    logic       keep_bit;
    logic [4:0] kept_code;
    logic       take_upper;

    assign returned  = gate_seen && !gate_back;
    assign timed_out = !returned && tick == RETURN_LAST;
    assign edges     = returned ? {count_held, 1'b0} : 9'd0;
    assign keep_bit  = edges <= TARGET_EDGES;
    assign kept_code = keep_bit ? code : code & ~bit_mask;

    // final pick
    // With the counts on either side of 128 a sum below 256 means the upper
    // code is closer. When both lie above 128 (code 0) the lower code is kept.
    assign take_upper = {1'b0, saved_edges} + {1'b0, edges} < PAIR_LIMIT;

    // search sequence
    // Reset release needs no synchroniser here either, because the sequence
    // stays in IDLE until test_sync rises two edges later.
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            tick        <= 5'd0;
            gate        <= 1'b0;
            gate_seen   <= 1'b0;
            code        <= 5'd0;
            bit_mask    <= 5'd0;
            lower_code  <= 5'd0;
            saved_edges <= 9'd0;
            fuse_out    <= 5'd0;
            done        <= 1'b0;
            no_clock    <= 1'b0;
        end else if (!test_sync && state != FINISH) begin
            // test mode released before the result
            state     <= IDLE;
            tick      <= 5'd0;
            gate      <= 1'b0;
            gate_seen <= 1'b0;
            code      <= 5'd0;
            bit_mask  <= 5'd0;
        end else begin
            case (state)
                IDLE: begin
                    code     <= 5'b10000;
                    bit_mask <= 5'b10000;
                    tick     <= 5'd0;
                    state    <= SETTLE;
                end

                SETTLE: begin
                    tick <= tick + 5'd1;
                    if (tick == SETTLE_LAST) begin
                        tick      <= 5'd0;
                        gate      <= 1'b1;
                        gate_seen <= 1'b0;
                        state     <= WINDOW;
                    end
                end

                // The opening must also come back within four periods. This
                // ends a search with a stopped clock before the window is over.
                WINDOW: begin
                    tick <= tick + 5'd1;
                    if (gate_back)
                        gate_seen <= 1'b1;
                    if (tick == RETURN_LAST && !gate_seen && !gate_back) begin
                        gate     <= 1'b0;
                        code     <= 5'd0;
                        no_clock <= 1'b1;
                        done     <= 1'b1;
                        state    <= FINISH;
                    end else if (tick == WINDOW_LAST) begin
                        tick  <= 5'd0;
                        gate  <= 1'b0;
                        state <= DRAIN;
                    end
                end

                DRAIN: begin
                    tick <= tick + 5'd1;
                    if (returned || timed_out) begin
                        tick <= 5'd0;

                        if (edges == 9'd0) begin
                            // no oscillator edge
                            code     <= 5'd0;
                            no_clock <= 1'b1;
                            done     <= 1'b1;
                            state    <= FINISH;
                        end else if (bit_mask == 5'd0) begin
                            // neighbour window
                            code     <= lower_code + {4'd0, take_upper};
                            fuse_out <= lower_code + {4'd0, take_upper};
                            done     <= 1'b1;
                            state    <= FINISH;
                        end else if (!bit_mask[0]) begin
                            // next bit trial
                            code     <= kept_code | (bit_mask >> 1);
                            bit_mask <= bit_mask >> 1;
                            state    <= SETTLE;
                        end else if (keep_bit && code == 5'd31) begin
                            // top code, no neighbour
                            fuse_out <= code;
                            done     <= 1'b1;
                            state    <= FINISH;
                        end else begin
                            // last bit trial, measure the other code
                            saved_edges <= edges;
                            lower_code  <= kept_code;
                            code        <= keep_bit ? code + 5'd1 : kept_code;
                            bit_mask    <= 5'd0;
                            state       <= SETTLE;
                        end
                    end
                end

                // FINISH holds the result until reset
                default: begin
                    tick <= 5'd0;
                    gate <= 1'b0;
                end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    assign trim = test_mode ? code : fuse_in;

endmodule
