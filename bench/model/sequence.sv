`timescale 1ns / 1ps

module model_sequence #(
    parameter real unit_cap_ff       = 20.0,
    parameter real plate_step_v      = 0.5,
    parameter real cf_fine_ff        = 160.0,
    parameter real cf_wide_ff        = 640.0,
    parameter real bitline_cap_ff    = 1330.0,
    parameter real input_cap_ff      = 450.0,
    parameter real gain_db           = 80.0,
    parameter real reset_pedestal_mv = 1.2,
    parameter real wide_pedestal_mv  = 1.2,
    parameter real held_step_mv      = 0.0,
    parameter real previous_cycle_mv = 0.0,
    parameter real offset_mv         = 0.0,
    parameter real reference_v       = 1.15
);

    localparam real period_ns  = 500.0;
    localparam int  last_cycle = 13;

    logic       phi_rst, phi_int, phi_dec, range_wide, rst_n;
    logic [7:0] in, w;
    real        vthresh;

    logic rst, hold, wide, drive, clk, dec, act, act_valid;
    real  out;

    column_control control (
        .phi_rst, .phi_int, .phi_dec, .range_wide, .rst_n, .dec,
        .rst, .hold, .wide, .drive, .clk, .act, .act_valid
    );

    column_model #(
        .unit_cap_ff(unit_cap_ff),
        .plate_step_v(plate_step_v),
        .cf_fine_ff(cf_fine_ff),
        .cf_wide_ff(cf_wide_ff),
        .bitline_cap_ff(bitline_cap_ff),
        .input_cap_ff(input_cap_ff),
        .gain_db(gain_db),
        .reset_pedestal_mv(reset_pedestal_mv),
        .wide_pedestal_mv(wide_pedestal_mv),
        .held_step_mv(held_step_mv),
        .previous_cycle_mv(previous_cycle_mv),
        .offset_mv(offset_mv),
        .reference_v(reference_v)
    ) column (
        .rst, .hold, .wide, .drive, .clk, .in, .w, .vthresh, .out, .dec
    );

    // the column deck's sequence: cycle 0 is the lead-in, cycles 1 to 9 are
    // fine counts 0 to 8, cycles 10 to 13 one wide group of 8 counts a vector
    function automatic int total(input int cycle);
        return cycle > 9 ? 8 * (cycle - 9) : cycle - 1;
    endfunction

    initial begin : rst_n_release
        rst_n = 1'b0;
        #300 rst_n = 1'b1;
    end

    initial begin : phases
        {phi_rst, phi_int, phi_dec, range_wide} = '0;
        in = '0;
        w = '1;
        vthresh = 0.9;

        for (int cycle = 0; cycle <= last_cycle; cycle++) begin
            phi_rst = 1'b1;
            #50 if (cycle >= 2)
                in[cycle - 2] = 1'b1;
            #100 phi_rst = 1'b0;
            #20 phi_int = 1'b1;
            #230 phi_int = 1'b0;
            #18 if (cycle > 0)
                $display("record %0d %0d %.9f", cycle > 9, total(cycle), out);
            #2 phi_dec = 1'b1;
            #60 phi_dec = 1'b0;
            #10 if (cycle == 9)
                range_wide = 1'b1;
            #10;
        end
        $finish;
    end

endmodule
