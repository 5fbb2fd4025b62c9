// Self-checking bench of hutil_lockdet with hutil_edgecount (make logic-tb).
`timescale 1ps / 1fs

module hutil_lockdet_tb;

    localparam real TREF = 4000.0;

    logic       ref_clk = 1'b0;
    logic       fb = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       pfd_up = 1'b0;
    logic       pfd_dn = 1'b0;
    logic [7:0] count;
    logic       locked, lost;

    hutil_edgecount counter (.fb_clk(fb), .fb_rst_n(rst_n), .ref_clk(ref_clk), .ref_rst_n(rst_n),
                             .count(count));
    hutil_lockdet dut (.clk(ref_clk), .rst_n(rst_n), .enable(enable), .count(count),
                       .pfd_up(pfd_up), .pfd_dn(pfd_dn), .locked(locked), .lost(lost));

    always #(TREF / 2.0) ref_clk = ~ref_clk;

    real fb_per_window = 32.0;       // FB edges per 32 REF cycles
    initial #1300 forever begin
        #(TREF * 16.0 / fb_per_window);
        fb = ~fb;
    end

    // short pulses after every REF edge, as in lock; long ones when asked
    bit long_up = 1'b0;
    bit long_dn = 1'b0;
    always @(posedge ref_clk) begin
        pfd_up <= 1'b1;
        pfd_dn <= 1'b1;
        #(long_up ? 2500.0 : 60.0) pfd_up <= 1'b0;
    end
    always @(posedge ref_clk) #(long_dn ? 2500.0 : 80.0) pfd_dn <= 1'b0;

    int passed = 0;
    int failed = 0;
    int cycle = 0;
    int lost_pulses = 0;
    always @(posedge ref_clk) cycle++;
    always @(posedge ref_clk) if (lost === 1'b1) lost_pulses++;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s (cycle %0d)", what, cycle);
        end
    endtask

    // cycles from now until locked equals level (limit: give up)
    task automatic wait_locked(input bit level, input int limit, output int cycles);
        cycles = 0;
        while (locked !== level && cycles < limit) begin
            @(negedge ref_clk);
            cycles++;
        end
    endtask

    task automatic cold_lock(input real rate, input string name, input bit expect_lock);
        int cycles;
        enable = 1'b0;
        fb_per_window = rate;
        repeat (80) @(negedge ref_clk);
        enable = 1'b1;
        wait_locked(1'b1, 400, cycles);
        // 4 cycles of start, 8 windows of 32; one more for the output flop
        if (expect_lock)
            check(cycles >= 260 && cycles <= 262, $sformatf("%s: locked after %0d cycles", name, cycles));
        else
            check(locked !== 1'b1, $sformatf("%s: locked after %0d cycles, expected none", name, cycles));
    endtask

    initial begin
        int cycles, lost_before;

        #1 rst_n = 1'b0;
        #(3 * TREF) rst_n = 1'b1;
        check(locked === 1'b0 && lost === 1'b0, "known and low after reset");

        cold_lock(32.0, "32 a window", 1'b1);
        cold_lock(33.0, "33 a window", 1'b1);
        cold_lock(31.0, "31 a window", 1'b1);
        cold_lock(34.0, "34 a window", 1'b0);
        cold_lock(30.0, "30 a window", 1'b0);
        long_up = 1'b1;
        cold_lock(32.0, "UP high at the falling edge", 1'b0);
        long_up = 1'b0;
        long_dn = 1'b1;
        cold_lock(32.0, "DN high at the falling edge", 1'b0);
        long_dn = 1'b0;

        // locked, then a single failing window keeps lock
        cold_lock(32.0, "relock", 1'b1);
        repeat (5 * 32) @(negedge ref_clk);
        check(locked === 1'b1, "holds lock");
        lost_before = lost_pulses;
        fb_per_window = 40.0;
        repeat (20) @(negedge ref_clk);
        fb_per_window = 32.0;
        repeat (4 * 32) @(negedge ref_clk);
        check(locked === 1'b1 && lost_pulses == lost_before, "one failing window keeps lock");

        // two failing windows lose it, with one pulse on lost
        fb_per_window = 36.0;
        wait_locked(1'b0, 200, cycles);
        check(cycles > 32 && cycles <= 96, $sformatf("lost after %0d cycles of a 36-edge rate", cycles));
        repeat (2) @(negedge ref_clk);
        check(lost_pulses == lost_before + 1, $sformatf("lost pulses %0d", lost_pulses - lost_before));

        // relock by itself after eight good windows
        fb_per_window = 32.0;
        wait_locked(1'b1, 400, cycles);
        check(cycles >= 8 * 32 - 4 && cycles <= 8 * 32, $sformatf("relocked %0d cycles after the loss (two cycles after it)", cycles));

        // enable low clears at once, with no lost pulse
        lost_before = lost_pulses;
        @(negedge ref_clk);
        enable = 1'b0;
        @(negedge ref_clk);
        @(negedge ref_clk);
        check(locked === 1'b0 && lost_pulses == lost_before, "enable low clears");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
