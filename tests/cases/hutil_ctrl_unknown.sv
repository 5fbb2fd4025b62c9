// Stand-in for hutil_ctrl with a known answer for the reset test (make reset-check): every
// output known but band[4] (x), band[2] (z) and irq (x): unknown_outputs = 3.
`timescale 1ps / 1ps

module hutil_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        pfd_up,
    input  logic        pfd_dn,
    output logic [4:0]  band,
    output logic [4:0]  m,
    output logic [2:0]  icp_trim,
    output logic        hold,
    output logic        pre,
    output logic        fast,
    output logic        pfd_rst_n,
    output logic        mmd_rst_n,
    output logic        en,
    output logic        locked,
    output logic        cal_fail,
    output logic        irq,
    input  logic        icmp,
    output logic [5:0]  icp_cal,
    output logic        cal_en,
    output logic        cal_clk
);
    assign reg_rdata = 16'h1234;
    assign band = 5'bx0z01;
    assign m = 5'd8;
    assign icp_trim = 3'd4;
    assign {hold, pre, fast, pfd_rst_n, mmd_rst_n, en, locked, cal_fail} = 8'b1000_0000;
    assign irq = 1'bx;
    assign icp_cal = 6'd32;
    assign {cal_en, cal_clk} = 2'b00;
endmodule
