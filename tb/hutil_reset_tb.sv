// Reset test of hutil_ctrl in Icarus (bench reset: make reset-test).
`timescale 1ps / 1ps

module hutil_reset_tb;

    localparam int TREF = 4000;
    localparam int NBITS = 38;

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

    hutil_ctrl dut (
        .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata), .pfd_up(1'b0),
        .pfd_dn(1'b0), .band(band), .m(m), .icp_trim(icp_trim), .hold(hold), .pre(pre),
        .fast(fast), .pfd_rst_n(pfd_rst_n), .mmd_rst_n(mmd_rst_n), .en(en), .locked(locked),
        .cal_fail(cal_fail), .irq(irq));

    always #(TREF / 2) ref_clk = ~ref_clk;

    wire [NBITS-1:0] outputs = {reg_rdata, band, m, icp_trim, hold, pre, fast, pfd_rst_n,
                                mmd_rst_n, en, locked, cal_fail, irq};
    string names[NBITS];
    bit    unknown[NBITS];
    bit    checking = 1'b0;
    int    reads = 0;

    initial begin
        for (int i = 0; i < 16; i++) names[22 + i] = $sformatf("reg_rdata[%0d]", i);
        for (int i = 0; i < 5; i++)  names[17 + i] = $sformatf("band[%0d]", i);
        for (int i = 0; i < 5; i++)  names[12 + i] = $sformatf("m[%0d]", i);
        for (int i = 0; i < 3; i++)  names[9 + i]  = $sformatf("icp_trim[%0d]", i);
        names[8] = "hold"; names[7] = "pre"; names[6] = "fast"; names[5] = "pfd_rst_n";
        names[4] = "mmd_rst_n"; names[3] = "en"; names[2] = "locked"; names[1] = "cal_fail";
        names[0] = "irq";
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

        // START with FB stopped: the search counts nothing and ends in FAIL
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
        $display("reads: %0d REF cycles; state at the end %0d, cal_fail %b, en %b, mmd_rst_n %b",
                 reads, reg_rdata[12:9], cal_fail, en, mmd_rst_n);
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
