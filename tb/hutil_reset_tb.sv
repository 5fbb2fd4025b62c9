// Reset test of hutil_ctrl in Icarus (bench reset: make reset-test).
`timescale 1ps / 1ps

module hutil_reset_tb;

    localparam int TREF = 4000;
    localparam int NBITS = 46;

    logic        ref_clk = 1'b0;
    logic        fb_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [15:0] reg_rdata;
    logic [4:0]  band, m;
    logic [2:0]  icp_trim;
    logic        hold, pre, fast, pfd_rst_n, mmd_rst_n, en, locked, cal_fail, irq;
    logic [5:0]  icp_cal;
    logic        cal_en, cal_clk;

    hutil_ctrl dut (
        .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .pfd_up(1'b0),
        .pfd_dn(1'b0), .band(band), .m(m), .icp_trim(icp_trim), .hold(hold), .pre(pre),
        .fast(fast), .pfd_rst_n(pfd_rst_n), .mmd_rst_n(mmd_rst_n), .en(en), .locked(locked),
        .cal_fail(cal_fail), .irq(irq), .icmp(1'b0), .icp_cal(icp_cal), .cal_en(cal_en),
        .cal_clk(cal_clk));

    always #(TREF / 2) ref_clk = ~ref_clk;

    wire [NBITS-1:0] outputs = {reg_rdata, band, m, icp_trim, hold, pre, fast, pfd_rst_n,
                                mmd_rst_n, en, locked, cal_fail, irq, icp_cal, cal_en, cal_clk};
    string names[NBITS];
    bit    unknown[NBITS];
    bit    checking = 1'b0;
    int    reads = 0;

    initial begin
        for (int i = 0; i < 16; i++) names[30 + i] = $sformatf("reg_rdata[%0d]", i);
        for (int i = 0; i < 5; i++)  names[25 + i] = $sformatf("band[%0d]", i);
        for (int i = 0; i < 5; i++)  names[20 + i] = $sformatf("m[%0d]", i);
        for (int i = 0; i < 3; i++)  names[17 + i] = $sformatf("icp_trim[%0d]", i);
        names[16] = "hold"; names[15] = "pre"; names[14] = "fast"; names[13] = "pfd_rst_n";
        names[12] = "mmd_rst_n"; names[11] = "en"; names[10] = "locked"; names[9] = "cal_fail";
        names[8] = "irq";
        for (int i = 0; i < 6; i++)  names[2 + i]  = $sformatf("icp_cal[%0d]", i);
        names[1] = "cal_en"; names[0] = "cal_clk";
    end

    // bit by bit: $isunknown misreads some concatenations in this Icarus
    always @(negedge ref_clk) if (checking) begin
        reads++;
        for (int i = 0; i < NBITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end

    initial begin
        int count;
        #1 rst_n = 1'b0;
        #1000 checking = 1'b1;
        repeat (20) @(posedge ref_clk);
        #1000 rst_n = 1'b1;
        repeat (100) @(posedge ref_clk);

        // START with FB stopped and the pump's comparator at 0: the search counts nothing and
        // ends in FAIL, the pump's code at 63
        @(negedge ref_clk);
        reg_wdata = 16'h0001;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
        reg_addr = 4'hA;
        repeat (600) @(posedge ref_clk);
        @(negedge ref_clk);

        count = 0;
        for (int i = 0; i < NBITS; i++) if (unknown[i]) begin
            count++;
            $display("unknown after reset: %s", names[i]);
        end
        $display("reads: %0d REF cycles; state at the end %0d, cal_fail %b, en %b, mmd_rst_n %b, icp_cal %0d, cal_en %b",
                 reads, reg_rdata[12:9], cal_fail, en, mmd_rst_n, icp_cal, cal_en);
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
