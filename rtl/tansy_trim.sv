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

    // Each polarity has its own synchroniser, counter and return path, so
    // that each counter sees its own edges between the same two tclk edges.
    // A falling-edge counter gated by the rising-edge window would only
    // repeat the rising count.
    logic       gate;
    logic       gate_meta;
    logic       gate_osc;
    logic [7:0] rise_count;
    logic       gate_meta_fall;
    logic       gate_osc_fall;
    logic [7:0] fall_count;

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

    always_ff @(negedge clk_osc or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta_fall <= 1'b0;
            gate_osc_fall  <= 1'b0;
            fall_count     <= 8'd0;
        end else begin
            gate_meta_fall <= gate;
            gate_osc_fall  <= gate_meta_fall;

            if (gate_osc_fall) begin
                if (fall_count != 8'hff)
                    fall_count <= fall_count + 8'd1;
            end else if (gate_meta_fall) begin
                fall_count <= 8'd0;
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
    logic       back_meta_fall;
    logic       gate_back_fall;
    logic [7:0] rise_held;
    logic [7:0] fall_held;

    logic [2:0] state;
    logic [4:0] tick;
    logic       seen_rise;
    logic       seen_fall;
    logic [4:0] code;
    logic [4:0] bit_mask;
    logic [4:0] lower_code;
    logic       upper_window;
    logic [8:0] kept_edges;
    logic [8:0] dropped_edges;

    // synchronisers
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            test_meta      <= 1'b0;
            test_sync      <= 1'b0;
            back_meta      <= 1'b0;
            gate_back      <= 1'b0;
            back_meta_fall <= 1'b0;
            gate_back_fall <= 1'b0;
            rise_held      <= 8'd0;
            fall_held      <= 8'd0;
        end else begin
            test_meta      <= test_mode;
            test_sync      <= test_meta;
            back_meta      <= gate_osc;
            gate_back      <= back_meta;
            back_meta_fall <= gate_osc_fall;
            gate_back_fall <= back_meta_fall;
            rise_held      <= rise_count;
            fall_held      <= fall_count;
        end
    end

    // window result
    // Both counts cross domains as buses into rise_held and fall_held, which
    // have no logic in front of them, so a count that moves while its window
    // is open never reaches the search logic as a glitch. The search reads
    // them only once both closed gates have come back, at least a tclk
    // period after the last change of either count, so the paths are false
    // paths for STA.
    logic       opened;
    logic       returned;
    logic       timed_out;
    logic [8:0] edges;
    logic       keep_bit;
    logic [4:0] kept_code;
    logic       last_trial;
    logic       use_kept;
    logic [9:0] pair_edges;
    logic       tie;
    logic       take_upper;

    assign opened    = (seen_rise || gate_back) && (seen_fall || gate_back_fall);
    assign returned  = seen_rise && seen_fall && !gate_back && !gate_back_fall;
    assign timed_out = !returned && tick == RETURN_LAST;
    assign edges     = returned ? {1'b0, rise_held} + {1'b0, fall_held} : 9'd0;
    assign keep_bit  = edges <= TARGET_EDGES;
    assign kept_code = keep_bit ? code : code & ~bit_mask;

    // final pick
    // The search ends at the last kept trial's code, and the last dropped
    // trial ran at the next code up, so both counts of the pair are already
    // known. One of them is the window just counted and the other is held,
    // the kept count when the upper code was counted last and the dropped
    // count otherwise. A sum below 256 means the upper code is closer. A
    // further window runs only where a count is missing (no bit kept, so
    // code 0 was never counted) or the pair ties, and then counts code 0 or
    // the upper code afresh.
    assign last_trial = bit_mask == 5'b00001;
    assign use_kept   = bit_mask == 5'd0 ? upper_window : !keep_bit;
    assign pair_edges = {1'b0, edges} + {1'b0, use_kept ? kept_edges : dropped_edges};
    assign tie        = pair_edges == PAIR_LIMIT;
    assign take_upper = pair_edges < PAIR_LIMIT;

    // search sequence
    // Reset release needs no synchroniser here either, because the sequence
    // stays in IDLE until test_sync rises two edges later.
    always_ff @(posedge tclk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            tick          <= 5'd0;
            gate          <= 1'b0;
            seen_rise     <= 1'b0;
            seen_fall     <= 1'b0;
            code          <= 5'd0;
            bit_mask      <= 5'd0;
            lower_code    <= 5'd0;
            upper_window  <= 1'b0;
            kept_edges    <= 9'd0;
            dropped_edges <= 9'd0;
            fuse_out      <= 5'd0;
            done          <= 1'b0;
            no_clock      <= 1'b0;
        end else if (!test_sync && state != FINISH) begin
            // test mode released before the result
            state     <= IDLE;
            tick      <= 5'd0;
            gate      <= 1'b0;
            seen_rise <= 1'b0;
            seen_fall <= 1'b0;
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
                        seen_rise <= 1'b0;
                        seen_fall <= 1'b0;
                        state     <= WINDOW;
                    end
                end

                // Both openings must also come back within four periods.
                // This ends a search with a stopped clock before the window
                // is over.
                WINDOW: begin
                    tick <= tick + 5'd1;
                    if (gate_back)
                        seen_rise <= 1'b1;
                    if (gate_back_fall)
                        seen_fall <= 1'b1;
                    if (tick == RETURN_LAST && !opened) begin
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
                        end else if (bit_mask == 5'd0 && tie) begin
                            // a tie keeps the lower code
                            code     <= lower_code;
                            fuse_out <= lower_code;
                            done     <= 1'b1;
                            state    <= FINISH;
                        end else if (bit_mask == 5'd0) begin
                            // further window
                            code     <= lower_code + {4'd0, take_upper};
                            fuse_out <= lower_code + {4'd0, take_upper};
                            done     <= 1'b1;
                            state    <= FINISH;
                        end else begin
                            if (keep_bit)
                                kept_edges <= edges;
                            else
                                dropped_edges <= edges;

                            if (!last_trial) begin
                                // next bit trial
                                code     <= kept_code | (bit_mask >> 1);
                                bit_mask <= bit_mask >> 1;
                                state    <= SETTLE;
                            end else if (kept_code == 5'd31) begin
                                // every bit kept, no code above
                                code     <= 5'd31;
                                fuse_out <= 5'd31;
                                done     <= 1'b1;
                                state    <= FINISH;
                            end else if (kept_code == 5'd0 || tie) begin
                                // count code 0, or the upper code again
                                lower_code    <= kept_code;
                                upper_window  <= kept_code != 5'd0;
                                code          <= kept_code == 5'd0 ? 5'd0 : kept_code + 5'd1;
                                bit_mask      <= 5'd0;
                                state         <= SETTLE;
                            end else begin
                                code     <= kept_code + {4'd0, take_upper};
                                fuse_out <= kept_code + {4'd0, take_upper};
                                done     <= 1'b1;
                                state    <= FINISH;
                            end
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

    // The fuse path needs no tclk, so test_mode low selects fuse_in at once.
    // The search's code reaches trim only once the synchronised copy agrees.
    assign trim = test_mode && test_sync ? code : fuse_in;

endmodule
