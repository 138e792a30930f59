`timescale 1ns / 1ps

module column_bench;

    localparam int  cycles       = 4000;
    localparam real period_ns    = 500.0;
    localparam real reference_v  = 1.15;
    localparam real fine_lsb_v   = 0.0625;
    localparam real wide_lsb_v   = 0.015625;
    localparam int  fine_full    = 8;
    localparam int  wide_full    = 32;

    logic       phi_rst, phi_int, phi_dec, range_wide, rst_n;
    logic [7:0] in, w;
    real        vthresh;

    logic act, act_valid;

    modelled_column column (
        .phi_rst, .phi_int, .phi_dec, .range_wide, .rst_n, .in, .w, .vthresh,
        .out(), .act, .act_valid
    );

    // the project's bounds on the held-reset step and the previous cycle
    defparam column.model.held_step_mv      = 0.3;
    defparam column.model.previous_cycle_mv = 0.3;

    integer stimulus_seed = 1;
    integer reset_seed    = 2;
    int     failures      = 0;
    int     checks        = 0;
    int     decisions     = 0;
    int     releases[6];
    bit     finished      = 1'b0;

    // reference of the signal table
    logic expected_act      = 1'b0;
    logic expected_valid    = 1'b0;
    logic expected_wide     = 1'b0;
    bit   started           = 1'b0;
    int   vector            = 0;
    int   total             = 0;
    real  threshold         = 0.0;
    int   decided_total     = 0;
    real  decided_threshold = 0.0;

    always @(negedge rst_n) begin
        expected_act   = 1'b0;
        expected_valid = 1'b0;
        expected_wide  = 1'b0;
        started        = 1'b0;
        vector         = 0;
    end

    // A cycle counts only if its reset rose with rst_n high. After rst_n the
    // next whole reset clears Cf and starts vector 0, and a cycle that rst_n
    // cut into gives no strobe.
    always @(posedge phi_rst) begin
        if (rst_n) begin
            if (!range_wide || range_wide != expected_wide || !started)
                vector = 0;
            if (vector == 0)
                total = 0;
            expected_wide = range_wide;
            started = 1'b1;
        end
    end

    always @(negedge phi_dec) begin
        if (rst_n && started) begin
            expected_valid = !expected_wide || vector == 3;
            expected_act = total > threshold;
            decided_total = total;
            decided_threshold = threshold;
            if (expected_wide)
                vector = (vector + 1) % 4;
            if (expected_valid)
                decisions++;
        end
    end

    task automatic check(input string where);
        checks++;
        if (act_valid !== expected_valid) begin
            failures++;
            if (failures <= 20)
                $display("%.0f ns %s: act_valid %b, expected %b", $realtime, where, act_valid, expected_valid);
        end
        if (expected_valid && act !== expected_act) begin
            failures++;
            if (failures <= 20)
                $display("%.0f ns %s: act %b, expected %b (%0d counts against %.1f)",
                         $realtime, where, act, expected_act, decided_total, decided_threshold);
        end
    endtask

    // each process draws from its own seed
    function automatic int stimulus_draw(input int limit);
        return {$random(stimulus_seed)} % limit;
    endfunction

    function automatic int reset_draw(input int limit);
        return {$random(reset_seed)} % limit;
    endfunction

    // inputs of a vector and its threshold in counts, half a count from a
    // count so that the model's errors cannot flip the decision
    task automatic load_vector;
        int  full;
        real lsb_v;
        in = $random(stimulus_seed);
        w  = $random(stimulus_seed);
        for (int i = 0; i < 8; i++)
            total += in[i] & w[i];
        full  = expected_wide ? wide_full : fine_full;
        lsb_v = expected_wide ? wide_lsb_v : fine_lsb_v;
        if (stimulus_draw(2))
            threshold = total + (stimulus_draw(2) ? 0.5 : -0.5);
        else
            threshold = stimulus_draw(full + 2) - 0.5;
        vthresh = reference_v - threshold * lsb_v;
    endtask

    // Inputs are set at time 0 and not where they are declared, so that
    // rst_n falls from unknown and the asynchronous clears of the RTL see it.
    initial begin : phases
        {phi_rst, phi_int, phi_dec, range_wide, rst_n} = '0;
        {in, w} = '0;
        vthresh = reference_v;
        #(period_ns - 10.0);

        // range 10 ns before each reset, inputs and threshold inside it
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (stimulus_draw(5) == 0)
                range_wide = !range_wide;
            #10 phi_rst = 1'b1;
            #50 load_vector();
            #100 phi_rst = 1'b0;
            #10 check("reset gap");
            #10 phi_int = 1'b1;
            #230 phi_int = 1'b0;
            #10 check("integrate gap");
            #10 phi_dec = 1'b1;
            #60 phi_dec = 1'b0;
            #10 check("decision");
        end
        finished = 1'b1;
    end

    // rst_n released in each phase and gap in turn
    real release_from[$] = '{5.0, 153.0, 175.0, 403.0, 425.0, 483.0};
    real release_span[$] = '{140.0, 14.0, 220.0, 14.0, 50.0, 14.0};

    // An assertion keeps clear of the phase edges, and of the checks by more
    // than the netlist's cell delays.
    real keep_clear[$] = '{0.0, 150.0, 160.0, 170.0, 400.0, 410.0, 420.0, 480.0, 490.0};

    function automatic bit clear_of_checks(input real time_ns);
        real distance;
        foreach (keep_clear[i]) begin
            distance = time_ns - period_ns * $floor(time_ns / period_ns) - keep_clear[i];
            if (distance > period_ns / 2.0)
                distance -= period_ns;
            if (distance > -4.0 && distance < 1.0)
                return 1'b0;
        end
        return 1'b1;
    endfunction

    initial begin : resets
        real release_ns, assert_ns;
        int  window;
        window = 0;
        #(2.0 * period_ns + 163.0) rst_n = 1'b1;
        releases[1]++;
        forever begin
            release_ns = period_ns * ($floor($realtime / period_ns) + 3 + reset_draw(8))
                       + release_from[window] + 0.5 * reset_draw(int'(2.0 * release_span[window]));
            do
                assert_ns = release_ns - 5.0 - 0.5 * reset_draw(800);
            while (!clear_of_checks(assert_ns));
            #(assert_ns - $realtime) rst_n = 1'b0;
            #(release_ns - $realtime) rst_n = 1'b1;
            releases[window]++;
            window = (window + 1) % 6;
        end
    end

    initial begin
        wait (finished);
        $display("rst_n released %0d, %0d, %0d, %0d, %0d and %0d times in phi_rst, the gap, phi_int, the gap, phi_dec and the gap",
                 releases[0], releases[1], releases[2], releases[3], releases[4], releases[5]);
        $display("checks = %0d", checks);
        $display("decisions = %0d", decisions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
