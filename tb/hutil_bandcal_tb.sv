// Self-checking bench of hutil_bandcal with hutil_edgecount (make logic-tb).
`timescale 1ps / 1fs

module hutil_bandcal_tb;

    localparam real TREF = 4000.0;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [20:0] target = '0;
    logic [9:0]  tolerance = 10'd41;
    logic [7:0]  count;
    logic [4:0]  band;
    logic        done, miss;
    logic [7:0]  count_chosen, count_other;

    hutil_edgecount counter (.fb_clk(fb), .fb_rst_n(rst_n), .ref_clk(ref_clk), .ref_rst_n(rst_n),
                             .count(count));
    hutil_bandcal dut (.clk(ref_clk), .rst_n(rst_n), .start(start), .target(target),
                       .tolerance(tolerance), .count(count), .band(band), .done(done), .miss(miss),
                       .count_chosen(count_chosen), .count_other(count_other));

    always #(TREF / 2.0) ref_clk = ~ref_clk;

    // FB: the band's VCO divided by 16 (the tracking divider, then M = 8)
    real f_vco[32];                  // GHz
    real f_fb;
    always begin
        f_fb = ($isunknown(band) || f_vco[band] <= 0.0) ? 0.25 : f_vco[band] / 16.0;
        #(500.0 / f_fb);             // half an FB period, in ps
        fb = ~fb;
    end

    int passed = 0;
    int failed = 0;
    int nearer_first = 0;            // bit-0 trial kept as the nearer
    int nearer_other = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s (at %0t)", what, $realtime);
        end
    endtask

    task automatic table_uniform(input real f0, input real k);
        for (int b = 0; b < 32; b++) f_vco[b] = f0 / (1.0 + k * b);
    endtask

    // One search for N; returns the band and the cycles it took.
    task automatic search(input real n, output int result, output int cycles, output bit missed,
                          output int counted);
        @(negedge ref_clk);
        target = 21'($rtoi(n * 65536.0 + 0.5));
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        cycles = 1;
        while (!done) begin
            @(negedge ref_clk);
            cycles++;
        end
        result = band;
        missed = miss;
        counted = count_chosen;
        if (count_other != 0) begin
            if (band == dut.first_code_q) nearer_first++;
            else                          nearer_other++;
        end
    endtask

    task automatic check_nearest(input real n, input string name);
        int result, cycles, counted, best, second;
        bit missed;
        real f_target, d, d_best, d_second, count_step, expected_count;
        f_target = 2.0 * n * 0.25;
        d_best = 1e9;
        d_second = 1e9;
        best = 0;
        for (int b = 0; b < 32; b++) begin
            d = $abs(f_vco[b] - f_target);
            if (d < d_best) begin
                d_second = d_best; second = best; d_best = d; best = b;
            end else if (d < d_second) begin
                d_second = d; second = b;
            end
        end
        search(n, result, cycles, missed, counted);
        count_step = f_target / (8.0 * n);                   // one count at W = 64, in GHz of VCO
        if (d_second - d_best > 2.0 * count_step)
            check(result == best, $sformatf("%s N %0.4f: band %0d, nearest %0d (%0.3f GHz), next %0d (%0.3f GHz)",
                                            name, n, result, best, f_vco[best], second, f_vco[second]));
        else
            check(result == best || result == second,
                  $sformatf("%s N %0.4f: band %0d, not %0d or %0d", name, n, result, best, second));
        expected_count = 64.0 * f_vco[result] / 16.0 / 0.25;
        check(counted >= $floor(expected_count) && counted <= $ceil(expected_count),
              $sformatf("%s N %0.4f: count %0d, expected %0.2f", name, n, counted, expected_count));
    endtask

    initial begin
        int result, cycles, counted;
        bit missed;

        table_uniform(9.6, 0.0676);
        #1 rst_n = 1'b0;
        #(3 * TREF) rst_n = 1'b1;
        #(4 * TREF);

        // band 4 at 7.56 GHz, band 5 at 7.18 GHz, target 7.2 GHz
        check_nearest(14.4, "R5");
        check(band == 5'd5, $sformatf("R5: band %0d for N = 14.4 (band 5 expected)", band));

        // length: 2 x (6 + 32) + 4 x (6 + 64) + 1 from the start's edge, and this bench's edge
        search(11.0, result, cycles, missed, counted);
        check(cycles == 2 * 38 + 4 * 70 + 2, $sformatf("search length %0d REF cycles", cycles));
        $display("search: %0d REF cycles", cycles);

        // sweep over the range
        for (int i = 0; i <= 64; i++) check_nearest(8.0 + 0.1 * i, "sweep");
        check(nearer_first > 3 && nearer_other > 3,
              $sformatf("nearer of two taken both ways (%0d trial, %0d neighbour)", nearer_first, nearer_other));

        // N = 8.0, band 31 at 4.10 GHz (2.5 % high), reachable: no miss
        table_uniform(9.6, (9.6 / 4.10 - 1.0) / 31.0);
        search(8.0, result, cycles, missed, counted);
        check(result == 31 && !missed, $sformatf("R6 A: band %0d, miss %0d", result, missed));
        // the rule against the count measured (65 or 66 of 64) at other tolerances
        for (int t = 0; t <= 40; t += 5) begin
            tolerance = 10'(t);
            search(8.0, result, cycles, missed, counted);
            check(missed == ((counted - 64) * 8192 * 1024 > t * 8 * 65536),
                  $sformatf("CAL_TOL %0d: count %0d, miss %0d", t, counted, missed));
        end
        tolerance = 10'd41;

        // N = 14.4, band 0 5.1 % low: a miss
        table_uniform(7.2 * 0.949, 0.06);
        search(14.4, result, cycles, missed, counted);
        check(result == 0 && missed, $sformatf("R6 B: band %0d, miss %0d", result, missed));
        // band 0 3.0 % low: no miss
        table_uniform(7.2 * 0.970, 0.06);
        search(14.4, result, cycles, missed, counted);
        check(result == 0 && !missed, $sformatf("band 0 3 %% low: band %0d, miss %0d", result, missed));

        // a restart during a search begins again
        table_uniform(9.6, 0.0676);
        @(negedge ref_clk);
        target = 21'($rtoi(9.0 * 65536.0));
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        repeat (100) @(negedge ref_clk);
        check_nearest(13.0, "restart");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
