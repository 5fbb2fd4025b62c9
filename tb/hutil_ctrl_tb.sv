// Self-checking bench of hutil_ctrl around a behavioural plant (make logic-tb).
`timescale 1ps / 1fs

module hutil_ctrl_tb;

    localparam real TREF = 4000.0;

    localparam logic [3:0] IDLE = 4'd0, PRECHARGE = 4'd1, SEARCH = 4'd2, CLOSE = 4'd3, FAST = 4'd4,
                           ACQUIRE = 4'd5, LOCKED = 4'd6, HOP = 4'd7, REARM = 4'd8, FAIL = 4'd9;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic        pfd_up, pfd_dn;
    logic [4:0]  band, m;
    logic [2:0]  icp_trim;
    logic        hold, pre, fast, pfd_rst_n, mmd_rst_n, en, locked, cal_fail, irq;
    logic        out2 = 1'b0;
    logic        fb;
    logic        icmp = 1'b0;
    logic [5:0]  icp_cal;
    logic        cal_en, cal_clk;

    hutil_ctrl dut (
        .ref_clk(ref_clk), .fb_clk(fb), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_we(reg_we), .reg_rdata(reg_rdata), .pfd_up(pfd_up), .pfd_dn(pfd_dn), .band(band),
        .m(m), .icp_trim(icp_trim), .hold(hold), .pre(pre), .fast(fast), .pfd_rst_n(pfd_rst_n),
        .mmd_rst_n(mmd_rst_n), .en(en), .locked(locked), .cal_fail(cal_fail), .irq(irq),
        .icmp(icmp), .icp_cal(icp_cal), .cal_en(cal_en), .cal_clk(cal_clk));

    hutil_mmd_model mmd (.clk(out2), .rst_n(mmd_rst_n), .m(m), .out(fb));

    always #(TREF / 2.0) ref_clk = ~ref_clk;

    // ---- plant: an ideal loop at 2 N x 250 MHz on a band within reach, else the band's own ----
    real f_band[32];                 // VCO at mid-window, GHz
    int  drift_bands = 0;            // the table seen shifted by this many codes
    real reach = 0.07;               // a band locks when within this of the target
    bit  knocked = 1'b0;             // loop knocked off (loss of lock)
    real f_vco;

    function automatic real band_frequency(input int b);
        int c;
        c = b - drift_bands;
        if (c < 0) c = 0;
        if (c > 31) c = 31;
        return f_band[c];
    endfunction

    function automatic real loop_n();
        return dut.loop_channel[20:16] + dut.loop_channel[15:0] / 65536.0;
    endfunction

    always @* begin
        real own, target;
        own = $isunknown(band) ? 4.0 : band_frequency(band);
        target = 2.0 * loop_n() * 0.25;
        if (pfd_rst_n === 1'b1 && !knocked && $abs(own / target - 1.0) < reach) f_vco = target;
        else if (knocked)                                                       f_vco = target * 1.05;
        else                                                                    f_vco = own;
    end

    always begin
        if (en !== 1'b1) @(posedge en);
        #(1000.0 / f_vco);           // half an OUT2 period: OUT2 = VCO / 2
        out2 = ~out2;
    end

    // the pump's calibration comparator: this die's current at the code against the target
    // the pump's law: current as 16 + code, the nominal die (gain 1) at code 12
    real pump_gain = 1.25;           // code 6
    int  pump_decisions = 0;
    always @(posedge cal_clk) begin
        pump_decisions++;
        icmp <= #150 (cal_en === 1'b1 && hold === 1'b1)
                     ? (pump_gain * (16.0 + $itor(icp_cal)) / 28.0 > 1.0) : 1'bx;
    end

    // tri-state PFD, 30 ps reset path
    logic up_q = 1'b0, dn_q = 1'b0, pfd_clear;
    assign #30 pfd_clear = (up_q & dn_q) | (pfd_rst_n !== 1'b1);
    always @(posedge ref_clk or posedge pfd_clear) up_q <= pfd_clear ? 1'b0 : 1'b1;
    always @(posedge fb or posedge pfd_clear)      dn_q <= pfd_clear ? 1'b0 : 1'b1;
    assign pfd_up = up_q;
    assign pfd_dn = dn_q;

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

    logic [2:0] trim_table[32];
    int cycle = 0;
    int bad_en = 0, bad_hold = 0, bad_pre = 0, bad_fast = 0, bad_pfd = 0, bad_mmd = 0;
    int bad_trim = 0, bad_locked = 0, bad_cal_fail = 0, bad_release = 0, bad_unknown = 0;
    int bad_cal_en = 0, bad_cal_clk = 0, cal_en_cycles = 0;
    bit monitor = 1'b0;
    logic [3:0] state, state_before = IDLE;
    logic mmd_before = 1'b0, pfd_before = 1'b0;

    // every REF cycle, after the edge
    always @(negedge ref_clk) begin
        cycle++;
        state = dut.u_seq.state_q;
        if (monitor) begin
            // a reduction: Icarus' $isunknown misreads this 38-bit concatenation
            if ((^{band, m, icp_trim, hold, pre, fast, pfd_rst_n, mmd_rst_n, en, locked, cal_fail, irq,
                   reg_rdata, icp_cal, cal_en, cal_clk}) === 1'bx) begin
                if (bad_unknown == 0)
                    $display("  unknown: band %b m %b trim %b rdata %b pins %b %b %b %b %b %b %b %b %b", band, m, icp_trim, reg_rdata,
                             hold, pre, fast, pfd_rst_n, mmd_rst_n, en, locked, cal_fail, irq);
                bad_unknown++;
            end
            if (en !== !(state == IDLE || state == FAIL)) bad_en++;
            if (hold !== !(state == CLOSE || state == FAST || state == ACQUIRE || state == LOCKED)) bad_hold++;
            if (pre !== (state == PRECHARGE || state == HOP)) bad_pre++;
            if (fast !== (state == FAST)) bad_fast++;
            if (pfd_rst_n !== (state == FAST || state == ACQUIRE || state == LOCKED)) bad_pfd++;
            if (mmd_rst_n !== !(state == IDLE || state == FAIL || state == REARM || state == CLOSE)) bad_mmd++;
            // the unit code while the pump calibrates
            if (icp_trim !== (cal_en ? 3'd4 : trim_table[band])) bad_trim++;
            if (cal_en === 1'b1 && !(state == SEARCH && hold === 1'b1 && en === 1'b1)) bad_cal_en++;
            if (cal_clk === 1'b1 && cal_en !== 1'b1) bad_cal_clk++;
            if (cal_en === 1'b1) cal_en_cycles++;
            if (locked === 1'b1 && state != LOCKED) bad_locked++;
            if (cal_fail !== (state == FAIL || dut.u_cpcal.fail)) bad_cal_fail++;
            // the loop closes with both resets leaving on one edge, and only so
            if ((pfd_rst_n && !pfd_before) != (mmd_rst_n && !mmd_before && state_before == CLOSE)) bad_release++;
        end
        state_before = state;
        mmd_before = mmd_rst_n;
        pfd_before = pfd_rst_n;
    end

    logic [3:0] expected[$];
    logic [3:0] cold_path[$];

    // states visited, cycle of entry
    logic [3:0] path[$];
    int         entered[$];
    always @(negedge ref_clk) if (monitor && (path.size() == 0 || path[$] != dut.u_seq.state_q)) begin
        path.push_back(dut.u_seq.state_q);
        entered.push_back(cycle);
    end

    // FB's first edges after each close, against REF's
    real worst_first_ns = 0.0;
    int  closes = 0, bad_first = 0;
    always @(posedge pfd_rst_n) begin
        real t_close, tin, err;
        t_close = $realtime;
        tin = 4000.0 / loop_n();
        #1;
        if (f_vco == 2.0 * loop_n() * 0.25) closes++;
        if (f_vco == 2.0 * loop_n() * 0.25) for (int k = 1; k <= 3; k++) begin
            @(posedge fb);
            err = ($realtime - t_close - k * TREF) / tin;
            if ((k < 3 && $abs(err) > 5.0 / 3.0 + 0.01) || (k == 3 && $abs(err) > 1.01)) begin
                bad_first++;
                $display("  close %0d: FB edge %0d off by %0.2f input periods", closes, k, err);
            end
            if ($abs(err) * tin / 1000.0 > worst_first_ns) worst_first_ns = $abs(err) * tin / 1000.0;
        end
    end

    // FB edges while the search counts; M = 8 checked on their spacing
    int search_edges = 0, search_bad_spacing = 0;
    real last_fb = 0.0, last_f_vco = 0.0;
    always @(posedge fb) begin
        if (dut.u_seq.state_q == SEARCH && last_fb > 0.0 && f_vco == last_f_vco) begin
            search_edges++;
            if ($abs(($realtime - last_fb) * f_vco / 2000.0 - 8.0) > 0.05) begin
                if (search_bad_spacing < 5) $display("  FB spacing %0.3f OUT2 periods in the search, band %0d m %0d", ($realtime - last_fb) * f_vco / 2000.0, band, m);
                search_bad_spacing++;
            end
        end
        last_fb = $realtime;
        last_f_vco = f_vco;
    end

    // ---- bus ----
    task automatic write(input logic [3:0] a, input logic [15:0] d);
        @(negedge ref_clk);
        reg_addr = a;
        reg_wdata = d;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read(input logic [3:0] a, output logic [15:0] d);
        @(negedge ref_clk);
        reg_addr = a;
        @(negedge ref_clk);
        d = reg_rdata;
    endtask

    // CTRL write, then the two cycles the take needs to reach the sequencer
    task automatic command(input logic [15:0] d);
        write(4'h0, d);
        @(negedge ref_clk);
        @(negedge ref_clk);
    endtask

    task automatic set_n(input real n);
        int raw;
        raw = $rtoi(n * 65536.0 + 0.5);
        write(4'h1, 16'(raw >> 16));
        write(4'h2, 16'(raw & 16'hffff));
    endtask

    task automatic wait_state(input logic [3:0] s, input int limit, output int cycles);
        cycles = 0;
        while (dut.u_seq.state_q != s && cycles < limit) begin
            @(negedge ref_clk);
            cycles++;
        end
    endtask

    function automatic int nearest_band(input real n);
        real d, best;
        int b;
        best = 1e9;
        b = 0;
        for (int i = 0; i < 32; i++) begin
            d = $abs(band_frequency(i) - 0.5 * n);
            if (d < best) begin best = d; b = i; end
        end
        return b;
    endfunction

    task automatic table_uniform(input real f0, input real k);
        for (int b = 0; b < 32; b++) f_band[b] = f0 / (1.0 + k * b);
    endtask

    function automatic string state_name(input logic [3:0] s);
        case (s)
            IDLE:      return "IDLE";
            PRECHARGE: return "PRECHARGE";
            SEARCH:    return "SEARCH";
            CLOSE:     return "CLOSE";
            FAST:      return "FAST";
            ACQUIRE:   return "ACQUIRE";
            LOCKED:    return "LOCKED";
            HOP:       return "HOP";
            REARM:     return "REARM";
            default:   return "FAIL";
        endcase
    endfunction

    function automatic string path_text();
        string text;
        text = "";
        foreach (path[i]) text = {text, (i == 0) ? "" : " > ", state_name(path[i])};
        return text;
    endfunction

    // against the queue 'expected'
    task automatic expect_path(input string name);
        bit same;
        same = (path.size() == expected.size());
        if (same) foreach (path[i]) if (path[i] != expected[i]) same = 1'b0;
        check(same, $sformatf("%s: states %s", name, path_text()));
    endtask

    task automatic begin_path();
        path.delete();
        entered.delete();
        path.push_back(dut.u_seq.state_q);
        entered.push_back(cycle);
    endtask

    // cold start at n, to LOCKED
    task automatic cold_start(input real n, input string name, output int cycles);
        int edges_before;
        set_n(n);
        edges_before = search_edges;
        begin_path();
        command(16'h0F09);                       // START, RERUN kept
        wait_state(LOCKED, 4000, cycles);
        check(dut.u_seq.state_q == LOCKED, $sformatf("%s: LOCKED within %0d cycles", name, cycles));
        check(band == nearest_band(n), $sformatf("%s: band %0d, nearest %0d", name, band, nearest_band(n)));
        check(search_edges - edges_before > 200, $sformatf("%s: FB edges in the search %0d", name, search_edges - edges_before));
        repeat (8) @(negedge ref_clk);
        check(locked === 1'b1, {name, ": locked pin"});
    endtask

    initial begin
        int cycles, stored_14, stored_13, decisions_before;
        logic [15:0] d;

        cold_path = '{IDLE, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, LOCKED};
        table_uniform(9.6, 0.0676);
        for (int b = 0; b < 32; b++) trim_table[b] = 3'd4;
        #1 rst_n = 1'b0;
        #(5 * TREF) rst_n = 1'b1;
        #(4 * TREF);
        read(4'h3, d);
        check(icp_cal == 6'd12 && d == 16'h0C00,
              $sformatf("after reset: icp_cal %0d, BAND_OVR %h (the nominal die's code 12 on both)", icp_cal, d));

        // trim table: codes that differ band to band
        for (int b = 0; b < 32; b++) begin
            trim_table[b] = 3'((b * 5 + 1) % 8);
            write(4'h7, {1'b1, 2'd0, 5'(b), 5'd0, trim_table[b]});
        end
        @(negedge ref_clk);
        monitor = 1'b1;
        write(4'h0, 16'h0F08);                       // RERUN, every IRQ enabled

        // cold start at 14.4: order, budget
        cold_start(14.39999, "cold start 14.4", cycles);
        expected = cold_path;
        expect_path("cold start 14.4");
        if (path.size() == 7)
            $display("cold start 14.4 in REF cycles: PRECHARGE %0d, SEARCH %0d, CLOSE %0d, FAST %0d, ACQUIRE %0d (to lock), total from START %0d",
                     entered[2] - entered[1], entered[3] - entered[2], entered[4] - entered[3],
                     entered[5] - entered[4], entered[6] - entered[5], entered[6] - entered[0]);
        check(band == 5'd5, $sformatf("R5 case: band %0d at 14.4, 5 expected", band));
        check(icp_cal == 6'd6 && pump_decisions == 6,
              $sformatf("pump calibrated beside the search: code %0d (6), %0d decisions", icp_cal, pump_decisions));
        read(4'hB, d);
        check(d[0] && irq, "IRQ.LOCK and irq");
        write(4'hB, 16'h000F);
        stored_14 = band;

        // cold start at 8.0
        cold_start(8.0, "cold start 8.0", cycles);
        expected = '{LOCKED, REARM, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, LOCKED};
        expect_path("cold start 8.0 from lock");

        // hop 8.0 -> 13.0: not in the table, so a search
        set_n(13.0);
        begin_path();
        command(16'h0F0A);
        wait_state(LOCKED, 4000, cycles);
        expected = '{LOCKED, REARM, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, LOCKED};
        expect_path("hop to an N not stored");
        stored_13 = band;
        check(pump_decisions == 12 && icp_cal == 6'd6,
              $sformatf("a hop's search keeps the pump's code: %0d decisions after two STARTs", pump_decisions));

        // hops across 14.0 with stored bands: 13.0 -> 14.4 -> 13.0
        set_n(14.39999);
        begin_path();
        command(16'h0F0A);
        wait_state(LOCKED, 4000, cycles);
        expected = '{LOCKED, HOP, CLOSE, FAST, ACQUIRE, LOCKED};
        expect_path("hop 13.0 to 14.4");
        check(band == stored_14, $sformatf("hop to 14.4: band %0d, stored %0d", band, stored_14));
        check(dut.loop_channel == 21'($rtoi(14.39999 * 65536.0 + 0.5)), "hop to 14.4: N in the modulator");
        $display("hop 13.0 to 14.4: %0d REF cycles from the write to LOCKED", cycles);
        set_n(13.0);
        begin_path();
        command(16'h0F0A);
        wait_state(LOCKED, 4000, cycles);
        check(band == stored_13 && dut.loop_channel == {5'd13, 16'd0},
              $sformatf("hop 14.4 to 13.0: band %0d, stored %0d", band, stored_13));

        // refused N: nothing moves
        set_n(14.5);
        command(16'h0F0A);
        repeat (20) @(negedge ref_clk);
        check(dut.u_seq.state_q == LOCKED && dut.loop_channel == {5'd13, 16'd0}, "refused hop: loop kept");
        read(4'hA, d);
        check(d[3] && d[0], $sformatf("refused hop: STATUS %h", d));
        read(4'hE, d);
        check(d == {2'd0, 6'd6, 8'd13}, $sformatf("refused hop: N taken kept, pump code 6 (%h)", d));

        // drift of two codes, loss of lock, rerun: the search finds two codes up
        drift_bands = 2;
        knocked = 1'b1;
        begin_path();
        wait_state(REARM, 600, cycles);
        knocked = 1'b0;
        check(dut.u_seq.state_q == REARM, $sformatf("loss of lock: rerun after %0d cycles", cycles));
        wait_state(LOCKED, 4000, cycles);
        expected = '{LOCKED, REARM, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, LOCKED};
        expect_path("loss and relock");
        check(band == stored_13 + 2, $sformatf("rerun: band %0d, stored %0d + 2", band, stored_13));
        read(4'hC, d);
        check(d[5:0] == 6'd2 && d[12:8] == 5'(stored_13 + 2), $sformatf("DRIFT %h", d));
        read(4'hB, d);
        check(d[1], "IRQ.LOSS");

        // hop with the drift: stored band of 14.4 plus two
        set_n(14.39999);
        begin_path();
        command(16'h0F0A);
        wait_state(LOCKED, 4000, cycles);
        expected = '{LOCKED, HOP, CLOSE, FAST, ACQUIRE, LOCKED};
        expect_path("hop with drift");
        check(band == stored_14 + 2, $sformatf("hop with drift: band %0d, stored %0d + 2", band, stored_14));

        // hop whose band is out of reach: time-out, search, lock
        drift_bands = 5;
        set_n(13.0);
        begin_path();
        command(16'h0F0A);
        wait_state(LOCKED, 6000, cycles);
        expected = '{LOCKED, HOP, CLOSE, FAST, ACQUIRE, REARM, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, LOCKED};
        expect_path("hop fallback");
        if (path.size() == 12)
            check(entered[5] - entered[3] == 1000, $sformatf("acquire time-out after %0d cycles", entered[5] - entered[3]));
        check(band == stored_13 + 5, $sformatf("hop fallback: band %0d", band));

        // no lock at all: two retries, then FAIL
        reach = 0.0;
        set_n(12.0);
        begin_path();
        command(16'h0F09);
        wait_state(FAIL, 12000, cycles);
        expected = '{LOCKED, REARM, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, REARM, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, REARM, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, FAIL};
        expect_path("three time-outs");
        repeat (4) @(negedge ref_clk);
        check(cal_fail === 1'b1 && en === 1'b0 && mmd_rst_n === 1'b0, "FAIL: cal_fail, en low, MMD in reset");
        read(4'hB, d);
        check(d[2] && irq, "IRQ.FAIL");
        reach = 0.07;
        drift_bands = 0;

        // N = 14.4, band 0 9 % low, beyond its reach: FAIL after the search
        table_uniform(7.2 * 0.91, 0.06);
        set_n(14.39999);
        begin_path();
        command(16'h0F09);
        wait_state(FAIL, 4000, cycles);
        expected = '{FAIL, PRECHARGE, SEARCH, FAIL};
        expect_path("R6 B");
        read(4'hD, d);
        $display("R6 B: count %0d against 115.2 (band %0d)", d[7:0], band);

        // N = 8.0, band 31 at 4.10 GHz: locks
        table_uniform(9.6, (9.6 / 4.10 - 1.0) / 31.0);
        cold_start(8.0, "R6 A", cycles);
        check(band == 5'd31, $sformatf("R6 A: band %0d", band));

        // band override: no search
        table_uniform(9.6, 0.0676);
        write(4'h3, 16'h8005);
        set_n(14.39999);
        begin_path();
        command(16'h0F09);
        wait_state(LOCKED, 4000, cycles);
        expected = '{LOCKED, REARM, PRECHARGE, CLOSE, FAST, ACQUIRE, LOCKED};
        expect_path("band override");
        check(band == 5'd5, "band override: band 5");
        write(4'h3, 16'h0000);

        // table calibration: entries 2 (9.0) and 9 (11.5) searched, then the start's own
        write(4'h4, 16'h0002); write(4'h5, {1'b1, 10'd0, 5'd9});
        write(4'h4, 16'h0012); write(4'h5, 16'd0);
        write(4'h4, 16'h0009); write(4'h5, {1'b1, 10'd0, 5'd11});
        write(4'h4, 16'h0019); write(4'h5, 16'd32768);
        drift_bands = 1;
        set_n(14.39999);
        command(16'h0F0D);
        wait_state(LOCKED, 6000, cycles);
        write(4'h4, 16'h0002);
        read(4'h5, d);
        check(d[12:8] == 5'(nearest_band(9.0)), $sformatf("table cal: entry 2 band %0d, nearest %0d", d[12:8], nearest_band(9.0)));
        write(4'h4, 16'h0009);
        read(4'h5, d);
        check(d[12:8] == 5'(nearest_band(11.5)), $sformatf("table cal: entry 9 band %0d, nearest %0d", d[12:8], nearest_band(11.5)));
        write(4'h4, 16'h0000);
        read(4'h5, d);
        check(d[4:0] == 5'd14 && d[12:8] == 5'(nearest_band(14.39999)),
              $sformatf("table cal: entry 0 (14.4, stored by the first start) band %0d, nearest %0d", d[12:8], nearest_band(14.39999)));
        read(4'hC, d);
        check(d[5:0] == 6'd0, $sformatf("table cal: drift %0d", $signed(d[5:0])));
        drift_bands = 0;

        // the pump's steps at 63 REF cycles: SEARCH waits for the calibration's end
        write(4'h6, {6'd63, 10'd72});
        pump_gain = 0.8;                 // code 19
        set_n(12.0);
        begin_path();
        command(16'h0F09);
        wait_state(LOCKED, 4000, cycles);
        expected = '{LOCKED, REARM, PRECHARGE, SEARCH, CLOSE, FAST, ACQUIRE, LOCKED};
        expect_path("pump steps of 63 cycles");
        if (path.size() == 8)
            check(entered[4] - entered[3] >= 6 * 67 && entered[4] - entered[3] <= 6 * 67 + 1,
                  $sformatf("SEARCH %0d REF cycles with the pump's steps at 63 (6 x 67, and the edge after)", entered[4] - entered[3]));
        check(icp_cal == 6'd19, $sformatf("pump code %0d at gain 0.8 (19)", icp_cal));
        write(4'h6, {6'd32, 10'd72});

        // R37: a HOP 100 REF cycles into SEARCH aborts the calibration with the search; the last
        // code returns at once, and the search that follows calibrates in full
        pump_gain = 1.1;                 // code 9
        set_n(13.0);
        command(16'h0F09);
        wait_state(SEARCH, 400, cycles);
        repeat (100) @(negedge ref_clk);
        check(cal_en === 1'b1 && dut.u_seq.state_q == SEARCH, "R37: calibrating 100 cycles into SEARCH");
        command(16'h0F0A);
        check(cal_en === 1'b0 && icp_cal == 6'd19 && dut.u_seq.state_q == PRECHARGE,
              $sformatf("R37: HOP in SEARCH: cal_en %b, code %0d (19 kept), state %0d", cal_en, icp_cal, dut.u_seq.state_q));
        decisions_before = pump_decisions;
        wait_state(LOCKED, 4000, cycles);
        check(icp_cal == 6'd9 && pump_decisions - decisions_before == 6,
              $sformatf("R37: the next search calibrates: code %0d (9), %0d decisions", icp_cal,
                        pump_decisions - decisions_before));

        // STOP in SEARCH: the calibration stops on the same edge; the code is kept
        pump_gain = 0.9;
        command(16'h0F09);
        wait_state(SEARCH, 400, cycles);
        repeat (50) @(negedge ref_clk);
        command(16'h0F10);
        check(dut.u_seq.state_q == IDLE && cal_en === 1'b0 && cal_clk === 1'b0 && icp_cal == 6'd9,
              $sformatf("STOP in SEARCH: IDLE, cal_en %b, code %0d (9 kept)", cal_en, icp_cal));

        // STOP
        write(4'h0, 16'h0010);
        repeat (4) @(negedge ref_clk);
        check(dut.u_seq.state_q == IDLE && !en && !mmd_rst_n && hold && m == 5'd8, "STOP: IDLE pins");

        // per-cycle rules
        check(bad_unknown == 0, $sformatf("unknown pins on %0d cycles", bad_unknown));
        check(bad_en == 0, $sformatf("en against state: %0d cycles", bad_en));
        check(bad_hold == 0, $sformatf("hold against state: %0d cycles", bad_hold));
        check(bad_pre == 0, $sformatf("pre against state: %0d cycles", bad_pre));
        check(bad_fast == 0, $sformatf("fast against state: %0d cycles", bad_fast));
        check(bad_pfd == 0, $sformatf("pfd_rst_n against state: %0d cycles", bad_pfd));
        check(bad_mmd == 0, $sformatf("mmd_rst_n rule: %0d cycles", bad_mmd));
        check(bad_release == 0, $sformatf("pfd_rst_n and mmd_rst_n rising apart: %0d", bad_release));
        check(bad_trim == 0, $sformatf("icp_trim against the trim table: %0d cycles", bad_trim));
        check(bad_locked == 0, $sformatf("locked outside LOCKED: %0d cycles", bad_locked));
        check(bad_cal_fail == 0, $sformatf("cal_fail against FAIL: %0d cycles", bad_cal_fail));
        check(bad_cal_en == 0 && cal_en_cycles > 0,
              $sformatf("cal_en outside SEARCH with hold and en: %0d of %0d cycles", bad_cal_en, cal_en_cycles));
        check(bad_cal_clk == 0, $sformatf("cal_clk without cal_en: %0d cycles", bad_cal_clk));
        check(search_bad_spacing == 0 && search_edges > 1000,
              $sformatf("FB at M = 8 in the search: %0d edges, %0d wrong", search_edges, search_bad_spacing));
        check(closes >= 10 && bad_first == 0, $sformatf("first FB edges after %0d closes: %0d outside", closes, bad_first));
        $display("first FB edges after a close: worst %0.3f ns from REF's", worst_first_ns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
