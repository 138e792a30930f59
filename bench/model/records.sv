`timescale 1ns / 1ps

module model_records;

    localparam real reference_v = 1.15;
    localparam real lsb_v       = 0.0625;
    localparam int  patterns    = 65536;

    logic       phi_rst, phi_int, phi_dec, range_wide, rst_n;
    logic [7:0] in, w;
    real        vthresh;

    logic rst, hold, wide, drive, clk, dec, act, act_valid;
    real  out;

    column_control control (
        .phi_rst, .phi_int, .phi_dec, .range_wide, .rst_n, .dec,
        .rst, .hold, .wide, .drive, .clk, .act, .act_valid
    );

    column_model column (
        .rst, .hold, .wide, .drive, .clk, .in, .w, .vthresh, .out, .dec
    );

    int  count;
    logic [15:0] worst_pattern = '0;
    int  worst_count   = 0;
    real error_mv;
    real worst_mv      = 0.0;
    real lowest_mv[9];
    real highest_mv[9];

    initial begin : rst_n_release
        rst_n = 1'b0;
        #300 rst_n = 1'b1;
    end

    initial begin : phases
        {phi_rst, phi_int, phi_dec, range_wide} = '0;
        {in, w} = '0;
        vthresh = reference_v;
        foreach (lowest_mv[i]) begin
            lowest_mv[i] = 1e9;
            highest_mv[i] = -1e9;
        end

        // one lead-in cycle with rst_n low, then one fine cycle a pattern
        for (int cycle = 0; cycle <= patterns; cycle++) begin
            phi_rst = 1'b1;
            #50 if (cycle > 0)
                {w, in} = 16'(cycle - 1);
            #100 phi_rst = 1'b0;
            #20 phi_int = 1'b1;
            #230 phi_int = 1'b0;
            #18 if (cycle > 0) begin
                count = 0;
                for (int i = 0; i < 8; i++)
                    count += in[i] & w[i];
                error_mv = 1e3 * (out - (reference_v - count * lsb_v));
                if (error_mv < lowest_mv[count])
                    lowest_mv[count] = error_mv;
                if (error_mv > highest_mv[count])
                    highest_mv[count] = error_mv;
                if ($abs(error_mv) > $abs(worst_mv)) begin
                    worst_mv = error_mv;
                    worst_pattern = {w, in};
                    worst_count = count;
                end
            end
            #2 phi_dec = 1'b1;
            #60 phi_dec = 1'b0;
            #20;
        end

        $display("fine range, every pattern of in and w, model with its nominal parameters");
        for (int i = 0; i <= 8; i++)
            $display("count %0d: error %.4f to %.4f mV", i, lowest_mv[i], highest_mv[i]);
        $display("worst_error_mv = %.4f", worst_mv);
        $display("worst_error_count = %.5f", worst_mv / (1e3 * lsb_v));
        $display("worst pattern: w %08b, in %08b, %0d counts", worst_pattern[15:8], worst_pattern[7:0], worst_count);
        $finish;
    end

endmodule
