// =============================================================================
// tansy_trim_cosim.sv : tansy_trim wrapper for ngspice d_cosim
// =============================================================================

module tansy_trim_cosim (
    input  logic [8:0]  in,
    output logic [11:0] out
);

    // in = {fuse_in[4:0], test_mode, rst_n, tclk, clk_osc}, out = {no_clock, done, fuse_out[4:0], trim[4:0]}
    tansy_trim trim_core (
        .clk_osc   (in[0]),
        .tclk      (in[1]),
        .rst_n     (in[2]),
        .test_mode (in[3]),
        .fuse_in   (in[8:4]),
        .trim      (out[4:0]),
        .fuse_out  (out[9:5]),
        .done      (out[10]),
        .no_clock  (out[11])
    );

endmodule
