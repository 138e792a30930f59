module column_control (
    input  logic phi_rst,
    input  logic phi_int,
    input  logic phi_dec,
    input  logic range_wide,
    input  logic rst_n,
    input  logic dec,
    output logic rst,
    output logic hold,
    output logic wide,
    output logic drive,
    output logic clk,
    output logic act,
    output logic act_valid
);

    logic       start;
    logic [1:0] count;
    logic       phase_clear;
    logic       hold_clear;
    logic       count_clear;

    assign rst = phi_rst;

    // Phase levels act as asynchronous clears. The phases never overlap, so
    // a clear is always released before the edge that sets the flip-flop.
    assign phase_clear = ~rst_n | phi_rst;
    assign hold_clear  = ~rst_n | phi_int | ~wide;
    assign count_clear = ~rst_n | ~wide;

    // First reset edge after rst_n. D is rst_n rather than a constant, so the
    // netlist needs no tie cell.
    always_ff @(posedge phi_rst or negedge rst_n)
        if (!rst_n) start <= 1'b0;
        else        start <= rst_n;

    // range, taken at each reset
    always_ff @(posedge phi_rst or negedge rst_n)
        if (!rst_n) wide <= 1'b0;
        else        wide <= range_wide;

    // Plate drive rises on the phi_int edge that also releases hold, so the
    // two are ordered only by cell delay. This is harmless because the
    // bitline keeps its charge while the loop is open.
    always_ff @(posedge phi_int or posedge phase_clear)
        if (phase_clear) drive <= 1'b0;
        else             drive <= start;

    // comparator clock
    always_ff @(posedge phi_dec or posedge phase_clear)
        if (phase_clear) clk <= 1'b0;
        else             clk <= start;

    // wide vector count
    always_ff @(negedge phi_dec or posedge count_clear)
        if (count_clear) count <= 2'd0;
        else if (start)  count <= count + 2'd1;

    // Cf held across the reset ahead of wide vectors 1 to 3. The fine range
    // clears it, so a change of range always lets the next reset clear Cf.
    always_ff @(negedge phi_dec or posedge hold_clear)
        if (hold_clear) hold <= 1'b0;
        else            hold <= start & (count != 2'd3);

    // decision
    always_ff @(negedge phi_dec or negedge rst_n)
        if (!rst_n) begin
            act       <= 1'b0;
            act_valid <= 1'b0;
        end else begin
            act       <= dec;
            act_valid <= start & (~wide | (count == 2'd3));
        end

endmodule
