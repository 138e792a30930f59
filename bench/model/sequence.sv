`timescale 1ns / 1ps

module model_sequence;

    logic       phi_rst, phi_int, phi_dec, range_wide, rst_n;
    logic [7:0] in, w;
    real        vthresh, out;
    logic       act, act_valid;

    modelled_column column (
        .phi_rst, .phi_int, .phi_dec, .range_wide, .rst_n, .in, .w, .vthresh,
        .out, .act, .act_valid
    );

    // cycles from the file named by +cycles, one "range in w" line each
    logic       ranges[$];
    logic [7:0] inputs[$], weights[$];

    task automatic read_cycles;
        string      path;
        int         file;
        int         fields, range;
        logic [7:0] input_bits, weight_bits;
        if (!$value$plusargs("cycles=%s", path))
            $fatal(1, "no +cycles file");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot read %s", path);
        forever begin
            fields = $fscanf(file, " %d %h %h", range, input_bits, weight_bits);
            if (fields <= 0 && $feof(file))
                break;
            if (fields != 3 || range < 0 || range > 1 || ^{input_bits, weight_bits} === 1'bx)
                $fatal(1, "garbled line %0d of %s", ranges.size() + 1, path);
            ranges.push_back(range);
            inputs.push_back(input_bits);
            weights.push_back(weight_bits);
        end
        $fclose(file);
        if (ranges.size() < 2)
            $fatal(1, "%s holds no cycle after the lead-in", path);
    endtask

    // counts since the last reset that cleared Cf
    int total = 0;

    always @(posedge phi_rst)
        if (!column.hold)
            total = 0;

    initial begin : rst_n_release
        rst_n = 1'b0;
        #300 rst_n = 1'b1;
    end

    // Inputs change 50 ns into the reset and the range 10 ns before it. The
    // first cycle is the lead-in and gives no record.
    initial begin : phases
        read_cycles();
        {phi_rst, phi_int, phi_dec} = '0;
        {in, w} = '0;
        range_wide = ranges[0];
        vthresh = 0.9;

        foreach (ranges[cycle]) begin
            phi_rst = 1'b1;
            #50 in = inputs[cycle];
            w = weights[cycle];
            for (int i = 0; i < 8; i++)
                total += in[i] & w[i];
            #100 phi_rst = 1'b0;
            #20 phi_int = 1'b1;
            #230 phi_int = 1'b0;
            #18 if (cycle > 0)
                $display("record %0d %0d %.9f %.9f", column.wide, total, out, column.model.stored_v);
            #2 phi_dec = 1'b1;
            #60 phi_dec = 1'b0;
            #10 if (cycle + 1 < ranges.size())
                range_wide = ranges[cycle + 1];
            #10;
        end
        $finish;
    end

endmodule
