// Self-checking bench of hutil_mash11 in Icarus (make mash-tb).
`timescale 1ps / 1ps

module hutil_mash11_tb;

    localparam int TCLK = 4000;         // 250 MHz, the loop's FB rate
    localparam int NCYC = 1 << 17;      // full period of (e1, e2) for any frac

    logic        fb_clk = 1'b0;
    logic        rst_n  = 1'b1;     // falls in the first case: a real negedge
    logic [4:0]  n_int  = 5'd14;
    logic [15:0] frac   = 16'd0;
    logic [4:0]  m;

    hutil_mash11 dut (.fb_clk(fb_clk), .rst_n(rst_n), .n_int(n_int), .frac(frac), .m(m));

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s (n_int %0d frac %0d m %b at %0t)", what, n_int, frac, m, $time);
        end
    endtask

    task automatic run_case(input int ni, input int fr);
        int e1, e2, c1, c2, c2_prev, y_ref, y, sum_y;
        int bad_range, bad_ref, ymin, ymax;
        // Reset with the clock stopped: m must be n_int and fully known.
        rst_n = 1'b0;
        n_int = 5'(ni);
        frac  = 16'(fr);
        #(TCLK);
        check(!$isunknown(m) && m == 5'(ni), "m reads n_int during reset");
        rst_n = 1'b1;
        #(TCLK / 2);
        e1 = 0; e2 = 0; c2_prev = 0;
        sum_y = 0; bad_range = 0; bad_ref = 0; ymin = 99; ymax = -99;
        for (int n = 0; n < NCYC; n++) begin
            // Reference model of one step, straight from the equations.
            e1 = e1 + fr;     c1 = e1 >> 16; e1 = e1 & 16'hffff;
            e2 = e2 + e1;     c2 = e2 >> 16; e2 = e2 & 16'hffff;
            y_ref = c1 + c2 - c2_prev;
            c2_prev = c2;
            fb_clk = 1'b1;
            #(TCLK / 2);
            fb_clk = 1'b0;
            y = int'(m) - ni;
            if ($isunknown(m) || m < 7 || m > 16 || y < -1 || y > 2) bad_range++;
            if (y != y_ref) bad_ref++;
            if (y < ymin) ymin = y;
            if (y > ymax) ymax = y;
            sum_y += y;
            #(TCLK / 2);
        end
        check(bad_range == 0, $sformatf("m in 7..16 and y in -1..2 (%0d bad cycles)", bad_range));
        check(bad_ref == 0, $sformatf("y matches c1 + c2 - c2[n-1] (%0d bad cycles)", bad_ref));
        check(sum_y == 2 * fr, $sformatf("sum of y over 2^17 cycles %0d, expected %0d",
                                         sum_y, 2 * fr));
        // Asynchronous reset between edges: m returns to n_int at once.
        #(TCLK / 4);
        rst_n = 1'b0;
        #1;
        check(!$isunknown(m) && m == 5'(ni), "asynchronous reset returns m to n_int");
        $display("case n_int %0d frac %5d: mean M %0.6f (exact %0.6f), y %0d .. %0d",
                 ni, fr, ni + real'(sum_y) / NCYC, ni + real'(fr) / 65536.0, ymin, ymax);
    endtask

    initial begin
        run_case(14, 26214);   // the loop's channel, N = 14.4
        run_case(14, 0);       // integer channel: y = 0 throughout
        run_case(14, 65535);   // top of the range: M reaches 16
        run_case(8, 0);
        run_case(8, 1);        // slowest carry
        run_case(8, 65535);
        run_case(11, 32768);
        run_case(12, 40961);   // odd fraction, longest period
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);         // no simulator message after the summary line
    end

endmodule
