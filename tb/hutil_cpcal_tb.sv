// Self-checking bench of hutil_cpcal with hutil_regs (make logic-tb): a comparator on a die's
// pump gain, the sequencer's SEARCH played by the bench.
`timescale 1ps / 1ps

module hutil_cpcal_tb;

    localparam int  TREF = 4000;
    // the pump's law: its current goes as BASE + code; the nominal die calibrates to NOMINAL at tt,
    // the code after reset (hutil_ctrl's PUMP_NOMINAL)
    localparam real BASE    = 16.0;
    localparam int  NOMINAL = 12;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic        start_take, hop_take, stop, table_cal, rerun;
    logic [4:0]  n_int;
    logic [15:0] frac;
    logic        band_override;
    logic [4:0]  band_override_code;
    logic [9:0]  cal_tol;
    logic [7:0]  precharge_cold, precharge_hop, fast_length;
    logic [5:0]  close_wait;
    logic [3:0]  table_entry;
    logic        table_word, table_write;
    logic        trim_write;
    logic [4:0]  trim_write_band, trim_select;
    logic [2:0]  trim_write_code;
    logic        irq;
    logic        pump_override;
    logic [5:0]  pump_override_code, pump_settle;

    logic        search = 1'b0;
    logic        icmp = 1'b0;
    logic [5:0]  icp_cal;
    logic        cal_en, cal_clk, running_next, busy, fail, event_fail;

    hutil_regs #(.RESET_PUMP_CODE(6'(NOMINAL))) regs (
        .clk(clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .start_take(start_take), .hop_take(hop_take), .stop(stop), .table_cal(table_cal),
        .rerun(rerun), .n_int(n_int), .frac(frac), .band_override(band_override),
        .band_override_code(band_override_code), .cal_tol(cal_tol),
        .precharge_cold(precharge_cold), .precharge_hop(precharge_hop), .close_wait(close_wait),
        .fast_length(fast_length), .pump_override(pump_override),
        .pump_override_code(pump_override_code), .pump_settle(pump_settle),
        .table_entry(table_entry), .table_word(table_word), .table_write(table_write),
        .table_rdata(16'd0), .trim_write(trim_write), .trim_write_band(trim_write_band),
        .trim_write_code(trim_write_code), .trim_select(trim_select), .trim_selected(3'd4),
        .locked(1'b0), .cal_done(1'b0), .cal_fail(fail), .pump_fail(fail), .pump_code(icp_cal),
        .band(5'd0), .state(4'd2), .attempts(2'd0), .drift(6'd0), .found(5'd0),
        .count_chosen(8'd0), .count_other(8'd0), .event_lock(1'b0), .event_loss(1'b0),
        .event_fail(event_fail), .irq(irq));

    hutil_cpcal #(.NOMINAL(6'(NOMINAL))) dut (
        .clk(clk), .rst_n(rst_n), .start_take(start_take), .search(search),
        .settle(pump_settle), .override(pump_override), .override_code(pump_override_code),
        .icmp(icmp), .icp_cal(icp_cal), .cal_en(cal_en), .cal_clk(cal_clk),
        .running_next(running_next), .busy(busy), .fail(fail), .event_fail(event_fail));

    always #(TREF / 2) clk = ~clk;

    // ---- the die: the pump's current at the code against the target (gain: its current at
    // NOMINAL, share of the target), through a sense node
    // that needs die_settle to follow a code change; the comparator decides 150 ps after
    // cal_clk rises and holds its answer ----
    real         gain = 1.0;
    real         die_settle = 100000.0;        // ps
    logic [5:0]  code_before = 6'(NOMINAL), code_now = 6'(NOMINAL);
    realtime     t_code = 0;
    int          decisions = 0, clocks_unheld = 0;

    function automatic real current(input logic [5:0] c);
        return gain * (BASE + $itor(c)) / (BASE + NOMINAL);
    endfunction

    always @(icp_cal) begin
        code_before = code_now;
        code_now    = icp_cal;
        t_code      = $realtime;
    end

    always @(posedge cal_clk) begin
        logic [5:0] seen;
        seen = ($realtime - t_code >= die_settle) ? code_now : code_before;
        decisions++;
        if (cal_en !== 1'b1) clocks_unheld++;
        icmp <= #150 (cal_en === 1'b1) ? (current(seen) > 1.0) : 1'bx;
    end

    // the code the search must find: the largest whose current is not too large
    function automatic int expected_code(input real g);
        int c;
        c = 0;
        for (int k = 0; k < 64; k++) if (g * (BASE + k) / (BASE + NOMINAL) <= 1.0) c = k;
        return c;
    endfunction

    function automatic bit expected_fail(input real g);
        return (g * (BASE + 63.0) / (BASE + NOMINAL) <= 1.0) || (g * BASE / (BASE + NOMINAL) > 1.0);
    endfunction

    // ---- checks ----
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s (at %0.1f ns)", what, $realtime / 1000.0);
        end
    endtask

    // every REF cycle: cal_en only while searching, cal_clk only with cal_en, pins known
    int cycle = 0;
    int bad_en = 0, bad_clk = 0, bad_unknown = 0, events = 0;
    logic search_q = 1'b0;
    always @(posedge clk) search_q <= search;
    always @(negedge clk) begin
        cycle++;
        if ((^{icp_cal, cal_en, cal_clk, fail, busy}) === 1'bx) bad_unknown++;
        if (cal_en === 1'b1 && !search_q) bad_en++;
        if (cal_clk === 1'b1 && cal_en !== 1'b1) bad_clk++;
        if (event_fail === 1'b1) events++;
    end

    // cal_clk: REF cycles from the code's change to each rise, high and low lengths
    int settle_seen_min = 1000, settle_seen_max = 0, high_min = 1000, low_min = 1000;
    int last_change_cycle = 0, rise_cycle = 0, fall_cycle = -1000;
    // a trial code equal to the code before has no change: counted from cal_en's rise
    always @(icp_cal or posedge cal_en) last_change_cycle = cycle;
    always @(posedge cal_clk) begin
        int s;
        s = cycle - last_change_cycle;
        if (s < settle_seen_min) settle_seen_min = s;
        if (s > settle_seen_max) settle_seen_max = s;
        if (fall_cycle > 0 && cycle - fall_cycle < low_min) low_min = cycle - fall_cycle;
        rise_cycle = cycle;
    end
    always @(negedge cal_clk) if (rise_cycle > 0) begin
        if (cycle - rise_cycle < high_min) high_min = cycle - rise_cycle;
        fall_cycle = cycle;
    end

    // ---- bus ----
    task automatic write(input logic [3:0] a, input logic [15:0] d);
        @(negedge clk);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
    endtask

    task automatic read(input logic [3:0] a, output logic [15:0] d);
        @(negedge clk);
        addr = a;
        @(negedge clk);
        d = rdata;
    endtask

    // START, a precharge, then SEARCH held while the calibration runs (as hutil_seq holds it)
    // and at least search_cycles; returns the REF cycles of cal_en
    task automatic start_and_search(input int search_cycles, output int cal_cycles);
        int n;
        write(4'h0, 16'h0001);
        repeat (10) @(negedge clk);
        search = 1'b1;
        cal_cycles = 0;
        n = 0;
        @(negedge clk);
        while (n < search_cycles || busy) begin
            if (cal_en) cal_cycles++;
            n++;
            @(negedge clk);
            if (n > 2000) break;
        end
        search = 1'b0;
        repeat (4) @(negedge clk);
    endtask

    task automatic expect_code(input int code, input bit fails, input string name);
        logic [15:0] d;
        read(4'hE, d);
        check(d[13:8] == 6'(code) && icp_cal == 6'(code),
              $sformatf("%s: PUMP_CODE %0d, pins %0d, expected %0d", name, d[13:8], icp_cal, code));
        read(4'hA, d);
        check(d[15] == fails && d[2] == fails && fail == fails,
              $sformatf("%s: PUMP_FAIL %b CAL_FAIL %b, expected %b", name, d[15], d[2], fails));
    endtask

    // one die: the code found against the law, its time, CAL_FAIL and the FAIL event
    task automatic die(input real g, input string name);
        int cycles, d0, e0, expected;
        bit fails;
        logic [15:0] d;
        gain = g;
        expected = expected_code(g);
        fails = expected_fail(g);
        d0 = decisions;
        e0 = events;
        write(4'hB, 16'h000F);
        start_and_search(100, cycles);
        expect_code(expected, fails, $sformatf("%s (gain %0.3f)", name, g));
        check(decisions - d0 == (expected == 0 ? 7 : 6),
              $sformatf("%s: %0d decisions", name, decisions - d0));
        check(cycles == (decisions - d0) * ((pump_settle == 0 ? 1 : pump_settle) + 4),
              $sformatf("%s: cal_en %0d REF cycles, %0d decisions at %0d + 4", name, cycles,
                        decisions - d0, pump_settle));
        check(events - e0 == int'(fails), $sformatf("%s: %0d fail events", name, events - e0));
        read(4'hB, d);
        check(d[2] == fails, $sformatf("%s: IRQ.FAIL %b", name, d[2]));
        $display("%s: gain %0.3f, code %0d, current %0.4f of target, cal_en %0d REF cycles%s", name, g,
                 icp_cal, current(icp_cal), cycles, fails ? ", CAL_FAIL" : "");
    endtask

    initial begin
        logic [15:0] d;
        int cycles, d0;

        #1 rst_n = 1'b0;
        #(3 * TREF) rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // reset: the nominal die's code, nothing running; the fields' reset values
        expect_code(NOMINAL, 1'b0, "reset");
        check(cal_en === 1'b0 && cal_clk === 1'b0 && busy === 1'b0, "reset: cal_en, cal_clk, busy low");
        read(4'h3, d);
        check(d == {2'b00, 6'(NOMINAL), 8'd0}, $sformatf("BAND_OVR reads %h: PUMP %0d, PUMP_ENABLE 0", d, NOMINAL));
        read(4'h6, d);
        check(d == {6'd32, 10'd72}, $sformatf("CAL_TOL reads %h: PUMP_SETTLE 32, CAL_TOL 72", d));

        // dies across the code; both ends reached on their own decision
        die(1.0, "nominal");
        check(icp_cal == 6'(NOMINAL), $sformatf("the nominal die's code %0d, %0d after reset", icp_cal, NOMINAL));
        check(settle_seen_min == 32 && settle_seen_max == 32,
              $sformatf("code to cal_clk: %0d to %0d REF cycles, 32 set", settle_seen_min, settle_seen_max));
        check(high_min >= 1 && low_min >= 1, $sformatf("cal_clk high %0d, low %0d REF cycles at least", high_min, low_min));
        die(0.70, "weak die");
        die(1.45, "strong die");
        die(0.36, "weak die near code 63");
        die(1.70, "strong die at code 0");
        die(0.33, "weak die beyond code 63");
        die(2.00, "strong die beyond code 0");

        // a good calibration clears CAL_FAIL
        die(1.2, "after the saturation");

        // not redone without a START (a hop's search, or a retry)
        gain = 0.8;
        d0 = decisions;
        search = 1'b1;
        repeat (400) @(negedge clk);
        search = 1'b0;
        repeat (2) @(negedge clk);
        check(decisions == d0 && icp_cal == 6'(expected_code(1.2)), "no calibration in a search without START");

        // interrupted: SEARCH ends 100 cycles in (STOP, or a HOP); the last result stays, the
        // next search calibrates
        gain = 0.8;
        write(4'h0, 16'h0001);
        repeat (10) @(negedge clk);
        search = 1'b1;
        repeat (100) @(negedge clk);
        check(cal_en && busy, "interrupted: running at 100 cycles");
        search = 1'b0;
        @(negedge clk);
        check(!cal_en && !cal_clk && !busy && icp_cal == 6'(expected_code(1.2)) && !fail,
              $sformatf("interrupted: stopped at once, last result %0d kept (pins %0d)", expected_code(1.2), icp_cal));
        repeat (20) @(negedge clk);
        d0 = decisions;
        search = 1'b1;
        while (!busy) @(negedge clk);
        while (busy) @(negedge clk);
        search = 1'b0;
        repeat (2) @(negedge clk);
        check(decisions - d0 == 6, "interrupted: the next search calibrates in full");
        expect_code(expected_code(0.8), 1'b0, "after the interruption");

        // START during the calibration: it starts again from the most significant bit
        gain = 1.3;
        write(4'h0, 16'h0001);
        repeat (10) @(negedge clk);
        search = 1'b1;
        repeat (60) @(negedge clk);
        search = 1'b0;
        addr = 4'h0; wdata = 16'h0001; we = 1'b1;    // START in the cycle that ends SEARCH
        @(negedge clk);
        we = 1'b0;
        check(!busy && !cal_en, "START: the calibration stops");
        repeat (10) @(negedge clk);
        die(1.3, "after a START that interrupted");

        // override: the written code at once, no calibration, read back; then the result again
        write(4'h3, {1'b0, 1'b1, 6'd17, 8'd0});
        @(negedge clk);
        check(icp_cal == 6'd17, $sformatf("override: pins %0d, 17 written", icp_cal));
        read(4'h3, d);
        check(d == {1'b0, 1'b1, 6'd17, 8'd0}, $sformatf("BAND_OVR reads %h", d));
        d0 = decisions;
        gain = 0.9;
        start_and_search(400, cycles);
        check(decisions == d0 && cycles == 0 && icp_cal == 6'd17, "override: no calibration, code 17 held");
        expect_code(17, 1'b0, "override");
        write(4'h3, 16'h0000);
        @(negedge clk);
        check(icp_cal == 6'(expected_code(1.3)), $sformatf("override off: pins %0d, last result %0d", icp_cal, expected_code(1.3)));
        die(0.9, "after the override");

        // a die whose sense node needs 200 ns: 32 REF cycles decide on stale codes, 56 do not
        die_settle = 200000.0;
        gain = 0.75;
        start_and_search(100, cycles);
        check(icp_cal != 6'(expected_code(0.75)), $sformatf("slow die at 128 ns a step: code %0d, %0d settled", icp_cal, expected_code(0.75)));
        write(4'h6, {6'd56, 10'd72});
        die(0.75, "slow die at 224 ns a step");
        check(settle_seen_max == 56, $sformatf("code to cal_clk at most %0d REF cycles, 56 set", settle_seen_max));
        read(4'h6, d);
        check(d == {6'd56, 10'd72}, $sformatf("CAL_TOL reads %h", d));
        write(4'h6, {6'd0, 10'd72});
        die_settle = 2000.0;
        settle_seen_min = 1000;
        die(1.1, "PUMP_SETTLE 0 (one REF cycle)");
        check(settle_seen_min == 1, $sformatf("code to cal_clk at least %0d REF cycles, 0 set", settle_seen_min));

        check(bad_unknown == 0, $sformatf("unknown pins on %0d cycles", bad_unknown));
        check(bad_en == 0, $sformatf("cal_en outside SEARCH on %0d cycles", bad_en));
        check(bad_clk == 0 && clocks_unheld == 0, $sformatf("cal_clk without cal_en on %0d cycles, %0d rises", bad_clk, clocks_unheld));
        check(high_min >= 1 && low_min >= 1, $sformatf("cal_clk high %0d, low %0d REF cycles at least", high_min, low_min));
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
