`timescale 1ns / 1ps

module reset_bench;

    localparam real period_ns = 500.0;
    localparam int  cycles    = 40;

    // one control block reset with the phases idle, one with them running
    logic phi_rst[2], phi_int[2], phi_dec[2], range_wide[2], rst_n[2], dec[2];
    logic [6:0] outputs[2];

    for (genvar k = 0; k < 2; k++) begin : block
        column_control control (
            .phi_rst(phi_rst[k]), .phi_int(phi_int[k]), .phi_dec(phi_dec[k]),
            .range_wide(range_wide[k]), .rst_n(rst_n[k]), .dec(dec[k]),
            .rst(outputs[k][6]), .hold(outputs[k][5]), .wide(outputs[k][4]),
            .drive(outputs[k][3]), .clk(outputs[k][2]), .act(outputs[k][1]),
            .act_valid(outputs[k][0])
        );
    end

    integer     seed = 3;
    bit         watching[2];
    logic [6:0] unknown[2];
    int         samples = 0;
    bit         finished = 1'b0;

    // The netlist's flip-flops take 1 ns to clear, so sampling starts 5 ns
    // after rst_n first falls.
    for (genvar k = 0; k < 2; k++) begin : watch
        initial begin
            unknown[k] = '0;
            watching[k] = 1'b0;
            @(negedge rst_n[k]);
            #5 watching[k] = 1'b1;
        end

        always #1 begin
            if (watching[k]) begin
                samples++;
                for (int i = 0; i < 7; i++)
                    if (outputs[k][i] !== 1'b0 && outputs[k][i] !== 1'b1)
                        unknown[k][i] = 1'b1;
            end
        end
    end

    task automatic run_cycle(input int k);
        range_wide[k] = $random(seed);
        #10 phi_rst[k] = 1'b1;
        #150 phi_rst[k] = 1'b0;
        #20 phi_int[k] = 1'b1;
        #230 phi_int[k] = 1'b0;
        #20 phi_dec[k] = 1'b1;
        #5 dec[k] = $random(seed);
        #55 phi_dec[k] = 1'b0;
        #10;
    endtask

    // idle: rst_n from power-up with the phases low, then the phases run
    initial begin : idle
        {phi_rst[0], phi_int[0], phi_dec[0], range_wide[0], dec[0]} = '0;
        rst_n[0] = 1'bx;
        #10 rst_n[0] = 1'b0;
        #190 rst_n[0] = 1'b1;
        #(4.0 * period_ns - 10.0);
        for (int cycle = 0; cycle < cycles; cycle++)
            run_cycle(0);
    end

    // running: the phases start at power-up, so phi_rst rises 10 ns into
    // every 500 ns. rst_n first falls in the first integration, while act and
    // act_valid are still unknown, and is then pulsed with its release in
    // each phase and gap in turn.
    initial begin : running
        real release_ns[6];
        release_ns = '{70.0, 170.0, 310.0, 420.0, 460.0, 500.0};
        {phi_rst[1], phi_int[1], phi_dec[1], range_wide[1], dec[1]} = '0;
        rst_n[1] = 1'b1;
        fork
            for (int cycle = 0; cycle < cycles + 4; cycle++)
                run_cycle(1);
            begin
                #250 rst_n[1] = 1'b0;
                #170 rst_n[1] = 1'b1;
                for (int i = 0; i < 6; i++) begin
                    #(2.0 * period_ns);
                    #(period_ns * $ceil($realtime / period_ns) - $realtime + release_ns[i] - 37.0)
                        rst_n[1] = 1'b0;
                    #37 rst_n[1] = 1'b1;
                end
            end
        join
        finished = 1'b1;
    end

    initial begin
        int count;
        wait (finished);
        count = 0;
        for (int k = 0; k < 2; k++) begin
            if (unknown[k] != '0)
                $display("%s: unknown after rst_n on %b (rst hold wide drive clk act act_valid)",
                         k ? "running" : "idle", unknown[k]);
            for (int i = 0; i < 7; i++)
                count += unknown[k][i];
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
