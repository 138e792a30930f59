module modelled_column (
    input  logic       phi_rst, phi_int, phi_dec, range_wide, rst_n,
    input  logic [7:0] in, w,
    input  real        vthresh,
    output real        out,
    output logic       act, act_valid
);

    logic rst, hold, wide, drive, clk, dec;

    column_control control (
        .phi_rst, .phi_int, .phi_dec, .range_wide, .rst_n, .dec,
        .rst, .hold, .wide, .drive, .clk, .act, .act_valid
    );

    column_model model (
        .rst, .hold, .wide, .drive, .clk, .in, .w, .vthresh, .out, .dec
    );

endmodule
