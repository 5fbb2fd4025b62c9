// hutil_mash_cosim: hutil_mash11 as ngspice's d_cosim sees it (Icarus, simulation="ivlng").
// Keep the time unit: ivlng steps Icarus in units of it, and 1 ps is the bridge delays' unit.
`timescale 1ps / 1ps

// One vector each way, so the XSPICE port lists (most significant bit first) map alike under
// Icarus and Verilator. The logic's clock-to-output is the deck's d_cosim delay, none added here.
module hutil_mash_cosim (
    input  wire  [22:0] din,    // {fb_clk, rst_n, n_int[4:0], frac[15:0]}
    output logic [4:0]  dout    // m[4:0]
);

    hutil_mash11 u_mash (
        .fb_clk (din[22]),
        .rst_n  (din[21]),
        .n_int  (din[20:16]),
        .frac   (din[15:0]),
        .m      (dout)
    );

endmodule
