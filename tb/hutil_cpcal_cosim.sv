// hutil_cpcal_cosim: hutil_cpcal as ngspice's d_cosim sees it (Icarus, simulation="ivlng").
// Keep the time unit: ivlng steps Icarus in units of it, and 1 ps is the bridge delays' unit.
`timescale 1ps / 1ps

// One vector each way, so the XSPICE port lists (most significant bit first) map alike under
// Icarus and Verilator. PUMP_SETTLE and the override are the registers' reset values (32 REF
// cycles, no override), as after reset. The logic's clock-to-output is the deck's d_cosim
// delay, none added here. dout is the outputs each XOR its reset value (icp_cal 12, hutil_ctrl's
// PUMP_NOMINAL: bits 3 and 2), so that d_cosim's all-zero outputs before the logic's first
// evaluation, which the deck's operating point sees, stand for the reset state; the deck takes
// bits 3 and 2 as icp_cal's complements.
module hutil_cpcal_cosim (
    input  wire  [4:0] din,     // {clk, rst_n, start_take, search, icmp}
    output logic [9:0] dout     // {busy, fail, cal_clk, cal_en, icp_cal[5:0]} ^ RESET
);

    localparam logic [5:0] NOMINAL = 6'd12;   // hutil_ctrl's PUMP_NOMINAL
    localparam logic [9:0] RESET = {4'b0000, NOMINAL};

    logic [9:0] pins;
    assign dout = pins ^ RESET;

    hutil_cpcal #(.NOMINAL(NOMINAL)) u_cpcal (
        .clk           (din[4]),
        .rst_n         (din[3]),
        .start_take    (din[2]),
        .search        (din[1]),
        .settle        (6'd32),
        .override      (1'b0),
        .override_code (6'd32),
        .icmp          (din[0]),
        .icp_cal       (pins[5:0]),
        .cal_en        (pins[6]),
        .cal_clk       (pins[7]),
        .running_next  (),
        .busy          (pins[9]),
        .fail          (pins[8]),
        .event_fail    ()
    );

endmodule
