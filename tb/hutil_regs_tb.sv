// Self-checking bench of hutil_regs with hutil_bandtable (make logic-tb).
`timescale 1ps / 1ps

module hutil_regs_tb;

    localparam int TREF = 4000;
    localparam logic [5:0] NOMINAL = 6'd12;   // the pump's code after reset (hutil_ctrl's PUMP_NOMINAL)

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
    logic [15:0] table_rdata;
    logic        trim_write;
    logic [4:0]  trim_write_band, trim_select;
    logic [2:0]  trim_write_code, trim_selected;
    logic        event_lock = 1'b0, event_loss = 1'b0, event_fail = 1'b0;
    logic        irq;
    logic        hit;
    logic [4:0]  hop_band, band_next = 5'd3;
    logic [2:0]  trim_next;
    logic [15:0] valid;
    logic [20:0] scan_channel;
    logic [5:0]  drift;
    logic        pump_override;
    logic [5:0]  pump_override_code, pump_settle;
    logic        pump_fail = 1'b0;
    logic [5:0]  pump_code = 6'd41;

    hutil_regs #(.RESET_PUMP_CODE(NOMINAL)) dut (
        .clk(clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .start_take(start_take), .hop_take(hop_take), .stop(stop), .table_cal(table_cal),
        .rerun(rerun), .n_int(n_int), .frac(frac), .band_override(band_override),
        .band_override_code(band_override_code), .cal_tol(cal_tol),
        .precharge_cold(precharge_cold), .precharge_hop(precharge_hop), .close_wait(close_wait),
        .fast_length(fast_length), .pump_override(pump_override),
        .pump_override_code(pump_override_code), .pump_settle(pump_settle), .table_entry(table_entry), .table_word(table_word),
        .table_write(table_write), .table_rdata(table_rdata), .trim_write(trim_write),
        .trim_write_band(trim_write_band), .trim_write_code(trim_write_code),
        .trim_select(trim_select), .trim_selected(trim_selected),
        .locked(1'b0), .cal_done(1'b1), .cal_fail(1'b0), .pump_fail(pump_fail), .pump_code(pump_code), .band(5'd21), .state(4'd6),
        .attempts(2'd1), .drift(drift), .found(5'd9), .count_chosen(8'd115), .count_other(8'd108),
        .event_lock(event_lock), .event_loss(event_loss), .event_fail(event_fail), .irq(irq));

    hutil_bandtable table_block (
        .clk(clk), .rst_n(rst_n), .bus_entry(table_entry), .bus_word(table_word),
        .bus_write(table_write), .bus_wdata(wdata), .bus_rdata(table_rdata),
        .trim_write(trim_write), .trim_write_band(trim_write_band),
        .trim_write_code(trim_write_code), .trim_select(trim_select),
        .trim_selected(trim_selected), .band_next(band_next), .trim_next(trim_next),
        .channel({n_int, frac}), .hit(hit), .hop_band(hop_band), .store(1'b0), .found(5'd0),
        .valid(valid), .scan_entry(4'd0), .scan_channel(scan_channel), .store_scan(1'b0),
        .clear_drift(1'b0), .drift(drift));

    always #(TREF / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;
    int starts = 0, hops = 0, stops = 0;
    always @(posedge clk) begin
        if (start_take === 1'b1) starts++;
        if (hop_take === 1'b1)   hops++;
        if (stop === 1'b1)       stops++;
    end

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL: %s (at %0t)", what, $time);
        end
    endtask

    task automatic write(input logic [3:0] a, input logic [15:0] d);
        @(negedge clk);
        addr = a;
        wdata = d;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
        @(negedge clk);       // the take's pulse has passed
    endtask

    task automatic read(input logic [3:0] a, output logic [15:0] d);
        @(negedge clk);
        addr = a;
        @(negedge clk);
        d = rdata;
    endtask

    task automatic expect_reg(input logic [3:0] a, input logic [15:0] value, input string name);
        logic [15:0] d;
        read(a, d);
        check(d === value, $sformatf("%s reads %h, expected %h", name, d, value));
    endtask

    task automatic expect_taken(input int ni, input int fr, input string name);
        expect_reg(4'hE, {2'd0, pump_code, 8'(ni)}, {name, ": N_TAKEN_INT"});
        expect_reg(4'hF, 16'(fr), {name, ": N_TAKEN_FRAC"});
        check(n_int == 5'(ni) && frac == 16'(fr), {name, ": N to the sequencer"});
    endtask

    task automatic take(input logic [15:0] ctrl, input bit accepted, input string name);
        int s, h;
        s = starts;
        h = hops;
        write(4'h0, ctrl);
        if (accepted)
            check(starts + hops == s + h + 1, $sformatf("%s: taken (starts %0d hops %0d)", name, starts - s, hops - h));
        else
            check(starts == s && hops == h, {name, ": refused"});
    endtask

    initial begin
        int trim_bands[6] = '{0, 2, 3, 11, 21, 31};
        logic [2:0] trim_codes[6] = '{3'd2, 3'd2, 3'd1, 3'd1, 3'd1, 3'd1};
        logic [15:0] d;

        #1 rst_n = 1'b0;
        #(3 * TREF) rst_n = 1'b1;

        // reset values
        expect_reg(4'h0, 16'h0000, "CTRL");
        expect_reg(4'h1, 16'd8, "N_INT");
        expect_reg(4'h2, 16'd0, "FRAC");
        expect_reg(4'h3, {2'b00, NOMINAL, 8'd0}, "BAND_OVR");
        expect_reg(4'h4, 16'h0000, "TABLE_IDX");
        expect_reg(4'h5, 16'h0000, "TABLE_DATA");
        expect_reg(4'h6, {6'd32, 10'd72}, "CAL_TOL");
        expect_reg(4'h7, 16'd2, "TRIM");
        expect_reg(4'h8, {8'd16, 8'd96}, "PRECHARGE");
        expect_reg(4'h9, {8'd125, 8'd16}, "CLOSE");
        expect_reg(4'hA, {1'b0, 2'd1, 4'd6, 5'd21, 4'b0010}, "STATUS");
        expect_reg(4'hB, 16'h0000, "IRQ");
        expect_reg(4'hC, {3'd0, 5'd9, 8'd0}, "DRIFT");
        expect_reg(4'hD, {8'd108, 8'd115}, "COUNT");
        expect_taken(8, 0, "reset");
        check(irq === 1'b0 && start_take === 1'b0 && hop_take === 1'b0 && stop === 1'b0, "pulses low after reset");
        check(!pump_override && pump_override_code == NOMINAL && pump_settle == 6'd32, "pump fields after reset");

        // the pump's fields beside the band's override and the search's tolerance
        write(4'h3, {1'b1, 1'b1, 6'd45, 3'd0, 5'd19});
        expect_reg(4'h3, {1'b1, 1'b1, 6'd45, 3'd0, 5'd19}, "BAND_OVR with the pump's override");
        check(band_override && band_override_code == 5'd19 && pump_override && pump_override_code == 6'd45,
              "overrides to the sequencer and the pump");
        write(4'h3, {2'b00, NOMINAL, 8'd0});
        check(!band_override && !pump_override && pump_override_code == NOMINAL, "overrides off");
        write(4'h6, {6'd47, 10'd100});
        expect_reg(4'h6, {6'd47, 10'd100}, "CAL_TOL with PUMP_SETTLE");
        check(pump_settle == 6'd47 && cal_tol == 10'd100, "PUMP_SETTLE and CAL_TOL out");
        write(4'h6, {6'd32, 10'd72});
        pump_fail = 1'b1;
        expect_reg(4'hA, {1'b1, 2'd1, 4'd6, 5'd21, 4'b0010}, "STATUS.PUMP_FAIL");
        pump_fail = 1'b0;

        // 13.9, then 14.2 writing N_INT first (14.9 on the way), then back writing FRAC first
        write(4'h1, 16'd13);
        write(4'h2, 16'd58982);
        take(16'h0001, 1'b1, "START 13.9");
        expect_taken(13, 58982, "13.9");
        write(4'h1, 16'd14);
        expect_taken(13, 58982, "shadow N_INT alone");
        write(4'h2, 16'd13107);
        take(16'h0002, 1'b1, "HOP 14.2");
        expect_taken(14, 13107, "14.2");
        expect_reg(4'hA, {1'b0, 2'd1, 4'd6, 5'd21, 4'b0010}, "STATUS after a take");
        write(4'h2, 16'd58982);
        write(4'h1, 16'd13);
        take(16'h0002, 1'b1, "HOP 13.9");
        expect_taken(13, 58982, "13.9 again");

        // refusals keep the N taken
        write(4'h1, 16'd14);
        write(4'h2, 16'd26215);
        take(16'h0001, 1'b0, "START 14.40001");
        expect_taken(13, 58982, "after 14.40001");
        expect_reg(4'hA, {1'b0, 2'd1, 4'd6, 5'd21, 4'b1010}, "RANGE_ERR set");
        expect_reg(4'hB, 16'h0008, "IRQ.RANGE set");
        write(4'h1, 16'd7);
        write(4'h2, 16'd65535);
        take(16'h0002, 1'b0, "HOP 7.99998");
        write(4'h1, 16'd15);
        write(4'h2, 16'd0);
        take(16'h0001, 1'b0, "START 15.0");
        write(4'h1, 16'h0088);
        take(16'h0001, 1'b0, "START N_INT 136");
        expect_taken(13, 58982, "after the refusals");

        // ends of the range are taken, and clear RANGE_ERR
        write(4'h1, 16'd14);
        write(4'h2, 16'd26214);
        take(16'h0001, 1'b1, "START 14.4");
        expect_taken(14, 26214, "14.4");
        expect_reg(4'hA, {1'b0, 2'd1, 4'd6, 5'd21, 4'b0010}, "RANGE_ERR cleared");
        write(4'h1, 16'd8);
        write(4'h2, 16'd0);
        take(16'h0002, 1'b1, "HOP 8.0");
        expect_taken(8, 0, "8.0");

        // precedence
        begin
            int s, h, p;
            s = starts; h = hops; p = stops;
            write(4'h0, 16'h0003);
            check(starts == s + 1 && hops == h, "START wins over HOP");
            write(4'h0, 16'h0013);
            check(starts == s + 1 && hops == h && stops == p + 1, "STOP wins over both");
        end

        // CTRL's stored bits
        write(4'h0, 16'h0A0C);
        expect_reg(4'h0, 16'h0A0C, "CTRL table_cal, rerun, IRQ_EN");
        check(table_cal && rerun, "table_cal and rerun to the sequencer");

        // IRQ: W1C, enable, set over clear
        write(4'hB, 16'h000F);
        expect_reg(4'hB, 16'h0000, "IRQ cleared");
        @(negedge clk) event_loss = 1'b1;
        @(negedge clk) event_loss = 1'b0;
        @(negedge clk);
        expect_reg(4'hB, 16'h0002, "IRQ.LOSS");
        check(irq === 1'b1, "irq with LOSS enabled");
        @(negedge clk) event_lock = 1'b1;
        @(negedge clk) event_lock = 1'b0;
        @(negedge clk);
        expect_reg(4'hB, 16'h0003, "IRQ.LOCK");
        write(4'hB, 16'h0002);
        expect_reg(4'hB, 16'h0001, "IRQ.LOSS cleared alone");
        check(irq === 1'b0, "irq low with LOCK not enabled");
        @(negedge clk);
        addr = 4'hB; wdata = 16'h0004; we = 1'b1; event_fail = 1'b1;
        @(negedge clk);
        we = 1'b0; event_fail = 1'b0;
        expect_reg(4'hB, 16'h0005, "IRQ.FAIL set over its clear");
        check(irq === 1'b0, "irq low with FAIL not enabled");
        write(4'h0, 16'h040C);
        check(irq === 1'b1, "irq with FAIL enabled");

        // band table entry 5
        write(4'h4, 16'h0005);
        write(4'h5, {1'b1, 2'd0, 5'd17, 3'd0, 5'd12});
        write(4'h4, 16'h0015);
        write(4'h5, 16'd40000);
        write(4'h4, 16'h0005);
        expect_reg(4'h5, {1'b1, 2'd0, 5'd17, 3'd0, 5'd12}, "TABLE_DATA entry 5 word 0");
        write(4'h4, 16'h0015);
        expect_reg(4'h5, 16'd40000, "TABLE_DATA entry 5 word 1");
        write(4'h4, 16'h0006);
        expect_reg(4'h5, 16'h0000, "TABLE_DATA entry 6 untouched");
        check(valid == 16'h0020, $sformatf("valid entries %h", valid));

        // trim table
        // reset codes: bands 0-2 at 2, bands 3-31 at 1
        foreach (trim_bands[i]) begin
            write(4'h7, {3'd0, 5'(trim_bands[i]), 8'd0});
            expect_reg(4'h7, {3'd0, 5'(trim_bands[i]), 5'd0, trim_codes[i]},
                       $sformatf("TRIM band %0d reset", trim_bands[i]));
        end
        write(4'h7, {1'b1, 2'd0, 5'd3, 5'd0, 3'd2});
        expect_reg(4'h7, {3'd0, 5'd3, 5'd0, 3'd2}, "TRIM band 3 written");
        check(trim_next == 3'd2, "trim of the band on the pins");
        write(4'h7, {1'b0, 2'd0, 5'd3, 5'd0, 3'd6});
        expect_reg(4'h7, {3'd0, 5'd3, 5'd0, 3'd2}, "TRIM select alone keeps the code");

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
