module column_model #(
    parameter real unit_cap_ff       = 20.0,
    parameter real plate_step_v      = 0.5,
    parameter real cf_fine_ff        = 160.0,
    parameter real cf_wide_ff        = 640.0,
    // 64 rows and 50 fF of wire
    parameter real bitline_cap_ff    = 1330.0,
    // Cgs of the input pair
    parameter real input_cap_ff      = 450.0,
    parameter real gain_db           = 80.0,
    // out less the reference while rst is high, the csa's own offset
    parameter real reset_level_mv    = 0.0,
    // Steps of out as reset opens, after a reset that clears Cf in the fine
    // and the wide range and after a held one. The pedestals default to the
    // injection share of the mean budget, the held step and the previous
    // cycle to the zero they are designed for.
    parameter real reset_pedestal_mv = 1.2,
    parameter real wide_pedestal_mv  = reset_pedestal_mv,
    parameter real held_step_mv      = 0.0,
    // output shift after a full-scale cycle, scaled by the swing of the last one
    parameter real previous_cycle_mv = 0.0,
    // comparator offset left after the reset level is stored, referred to
    // its input
    parameter real offset_mv         = 0.0,
    parameter real reference_v       = 1.15
) (
    input  logic       rst,
    input  logic       hold,
    input  logic       wide,
    input  logic       drive,
    input  logic       clk,
    input  logic [7:0] in,
    input  logic [7:0] w,
    input  real        vthresh,
    output real        out,
    output logic       dec
);

    localparam int  synapses        = 8;
    localparam real count_charge_fc = unit_cap_ff * plate_step_v;
    localparam real full_scale_v    = synapses * count_charge_fc / cf_fine_ff;
    localparam real open_loop_gain  = 10.0 ** (gain_db / 20.0);
    localparam real reset_v         = reference_v + 1e-3 * reset_level_mv;

    // voltage across each group of feedback units, summing-node side high
    real fine_v     = 0.0;
    real wide_v     = 0.0;
    real plate_fc   = 0.0;
    real summing_fc = 0.0;
    real swing_v    = 0.0;

    logic reset_closed = 1'b0;
    logic held         = 1'b0;
    logic joined       = 1'b0;

    initial out = reset_v;

    // step of the closed loop, gain error 1/(A0 beta)
    function automatic real closed_loop_step(input real charge_fc, input real cf_ff);
        real beta;
        beta = cf_ff / (cf_ff + bitline_cap_ff + input_cap_ff);
        return charge_fc / cf_ff / (1.0 + 1.0 / (open_loop_gain * beta));
    endfunction

    task automatic integrate(input real charge_fc);
        if (wide) begin
            fine_v += closed_loop_step(charge_fc, cf_wide_ff);
            wide_v = fine_v;
        end else begin
            fine_v += closed_loop_step(charge_fc, cf_fine_ff);
        end
    endtask

    // The parked wide units sit between out and vss, so they carry out itself
    // and would share it with the fine units if they joined a held Cf.
    task automatic settle;
        if (rst)
            out = reset_v;
        else if (!hold)
            out = reset_v - fine_v;
        if (!wide)
            wide_v = -out;
    endtask

    // Plates are counted bit by bit, because Icarus 13 miscounts $countones
    // of an expression such as in & w.
    always @(drive or in or w) begin
        int  count;
        real moved_fc;
        count = 0;
        for (int i = 0; i < synapses; i++)
            count += drive & in[i] & w[i];
        moved_fc = count * count_charge_fc - plate_fc;
        plate_fc += moved_fc;
        if (!rst) begin
            if (hold)
                summing_fc += moved_fc;
            else
                integrate(moved_fc);
        end
        settle();
    end

    // switches of the csa
    always @(rst or hold or wide) begin
        if (rst && !reset_closed) begin
            swing_v = fine_v;
            summing_fc = 0.0;
        end

        if (wide && !joined)
            fine_v = (cf_fine_ff * fine_v + (cf_wide_ff - cf_fine_ff) * wide_v) / cf_wide_ff;
        if (wide)
            wide_v = fine_v;

        if (rst && !hold) begin
            fine_v = 0.0;
            if (wide)
                wide_v = 0.0;
        end

        // injection as reset opens, on a cleared or a held Cf
        if (!rst && reset_closed) begin
            fine_v -= 1e-3 * (hold ? held_step_mv : wide ? wide_pedestal_mv : reset_pedestal_mv)
                    + 1e-3 * previous_cycle_mv * swing_v / full_scale_v;
            if (wide)
                wide_v = fine_v;
        end

        // charge left on the summing node while Cf was out of the loop
        if (!rst && !hold && held) begin
            integrate(summing_fc);
            summing_fc = 0.0;
        end

        reset_closed = rst;
        held = hold;
        joined = wide;
        settle();
    end

    // comparator's stored level, frozen as rst falls
    real stored_v = reset_v;

    always @(rst or out)
        if (rst)
            stored_v = out;

    // decision; the latch holds dec through the precharge
    always @(posedge clk)
        dec <= out - stored_v + 1e-3 * offset_mv < vthresh - reference_v;

endmodule
