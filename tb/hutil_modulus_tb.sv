// Self-checking bench of hutil_modulus with the MMD's behaviour (make logic-tb).
`timescale 1ps / 1fs

module hutil_modulus_tb;

    localparam real TREF   = 4000.0;
    localparam int  CYCLES = 2000;

    logic        out2 = 1'b0;
    logic        rst_n = 1'b1;     // falls in the first case: a real negedge
    logic        loop_mode = 1'b1;
    logic [4:0]  n_int = 5'd8;
    logic [15:0] frac = 16'd0;
    logic [4:0]  m;
    logic        fb;

    hutil_modulus dut (.fb_clk(fb), .rst_n(rst_n), .loop_mode(loop_mode), .n_int(n_int),
                       .frac(frac), .m(m));
    hutil_mmd_model mmd (.clk(out2), .rst_n(rst_n), .m(m), .out(fb));

    int passed = 0;
    int failed = 0;
    real worst_early_ns = 0.0;      // worst |error| of edges 1 and 2
    int  beyond_half_ns = 0;        // edges 1..3 more than 0.5 ns from REF's

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s (n_int %0d frac %0d at %0t)", what, n_int, frac, $realtime);
        end
    endtask

    // OUT2: period tin, first rising edge at t0
    real tin, t_edge;
    bit  running = 1'b0;
    always begin
        wait (running);
        #(t_edge - $realtime);
        out2 = 1'b1;
        #(tin / 2.0);
        out2 = 1'b0;
        t_edge = t_edge + tin;
    end

    real fb_times[$];
    always @(posedge fb) fb_times.push_back($realtime);

    task automatic run_case(input int ni, input int fr, input real phase);
        real n_real, t_release, t_first, err, length;
        int m1, m3, expected, bad_length, bad_wander;
        int e1, e2, c1, c2, c2_prev, y;
        real worst_wander;

        n_real = ni + fr / 65536.0;
        tin = TREF / n_real;
        running = 1'b0;
        rst_n = 1'b0;
        loop_mode = 1'b1;
        n_int = 5'(ni);
        frac = 16'(fr);
        #(10 * TREF);
        fb_times.delete();

        // release on a REF edge; OUT2's first edge after it at phase x tin
        t_release = $realtime;
        t_edge = t_release + phase * tin;
        t_first = t_edge;
        running = 1'b1;
        rst_n = 1'b1;
        #(TREF * (CYCLES + 8));
        running = 1'b0;

        m1 = (fr < 21846) ? ni - 1 : ni;
        m3 = (fr < 21846 || fr >= 43691) ? ni + 1 : ni;

        check(fb_times.size() >= CYCLES, $sformatf("FB edges %0d", fb_times.size()));
        bad_length = 0;
        bad_wander = 0;
        worst_wander = 0.0;
        e1 = 0; e2 = 0; c2_prev = 0;
        for (int k = 0; k < CYCLES && k < fb_times.size(); k++) begin
            // cycle lengths, in input periods
            // the first: from OUT2's first edge, synchroniser's second edge, then M1
            length = (k == 0) ? (fb_times[0] - t_first) / tin : (fb_times[k] - fb_times[k - 1]) / tin;
            if (k == 0)      expected = 1 + m1;
            else if (k == 1) expected = m1;
            else if (k == 2) expected = m3;
            else begin
                e1 = e1 + fr;  c1 = e1 >> 16;  e1 = e1 & 16'hffff;
                e2 = e2 + e1;  c2 = e2 >> 16;  e2 = e2 & 16'hffff;
                y = c1 + c2 - c2_prev;
                c2_prev = c2;
                expected = ni + y;
            end
            if (length < expected - 0.01 || length > expected + 0.01) begin
                if (bad_length < 3)
                    $display("  cycle %0d: %0.3f input periods, expected %0d", k + 1, length, expected);
                bad_length++;
            end

            // FB edge k+1 against REF edge k+1 after the release
            err = (fb_times[k] - t_release - (k + 1) * TREF) / tin;
            if (k < 2) begin
                if (err < -5.0 / 3.0 - 1e-6 || err > 5.0 / 3.0 + 1e-6) bad_wander++;
                if ($abs(err) * tin / 1000.0 > worst_early_ns) worst_early_ns = $abs(err) * tin / 1000.0;
            end else if (k == 2) begin
                if (err <= -1.0 - 1e-6 || err > 1.0 + 1e-6) bad_wander++;
            end else begin
                if ($abs(err) > 3.0) bad_wander++;
            end
            if (k < 3 && $abs(err) * tin > 500.0) beyond_half_ns++;
            if ($abs(err) > worst_wander) worst_wander = $abs(err);
        end
        check(bad_length == 0, $sformatf("cycle lengths (%0d wrong)", bad_length));
        check(bad_wander == 0, $sformatf("edge placement (%0d outside)", bad_wander));
        $display("case N %0.5f phase %0.2f: M1 %0d M3 %0d, edges 1..3 off by %0.2f %0.2f %0.2f input periods, worst %0.2f",
                 n_real, phase, m1, m3,
                 (fb_times[0] - t_release - TREF) / tin, (fb_times[1] - t_release - 2 * TREF) / tin,
                 (fb_times[2] - t_release - 3 * TREF) / tin, worst_wander);
    endtask

    task automatic run_search(input int ni, input int fr);
        int bad;
        running = 1'b0;
        rst_n = 1'b0;
        loop_mode = 1'b0;
        n_int = 5'(ni);
        frac = 16'(fr);
        tin = 200.0;                   // 5.0 GHz, the fastest the search visits
        #(10 * TREF);
        check(m == 5'd8, "m = 8 in reset, search mode");
        fb_times.delete();
        t_edge = $realtime + 0.3 * tin;
        running = 1'b1;
        rst_n = 1'b1;
        #(TREF * 200);
        running = 1'b0;
        bad = 0;
        for (int k = 1; k < fb_times.size(); k++)
            if ((fb_times[k] - fb_times[k - 1]) / tin < 7.99 || (fb_times[k] - fb_times[k - 1]) / tin > 8.01) bad++;
        check(fb_times.size() > 400 && bad == 0, $sformatf("search: M = 8 (%0d cycles, %0d wrong)", fb_times.size(), bad));
    endtask

    initial begin
        run_case(8, 0, 0.05);
        run_case(8, 0, 0.95);
        run_case(8, 13107, 0.5);       // 8.2
        run_case(8, 21845, 0.02);      // just below 1/3
        run_case(8, 21846, 0.98);      // just above
        run_case(8, 32768, 0.5);
        run_case(8, 43690, 0.3);       // just below 2/3
        run_case(8, 43691, 0.7);
        run_case(9, 58982, 0.5);       // 9.9
        run_case(11, 32768, 0.1);
        run_case(12, 49152, 0.9);
        run_case(13, 58982, 0.4);      // 13.9
        run_case(14, 0, 0.6);
        run_case(14, 13107, 0.2);      // 14.2
        run_case(14, 26214, 0.05);     // 14.4
        run_case(14, 26214, 0.95);
        run_search(14, 26214);
        $display("first edges: worst %0.3f ns for edges 1 and 2; %0d of the first three edges beyond 0.5 ns",
                 worst_early_ns, beyond_half_ns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
