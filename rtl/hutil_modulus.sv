// hutil_modulus: the MMD's modulus. 8 while the band search counts; after a loop close, first
// moduli that put FB's first edges on REF's, then the MASH 1-1.
//
// Reset is mmd_rst_n itself, which also holds the MMD and so FB low; the MMD gives no FB edge for
// (M + 1) input periods after it rises (at least 1.4 ns), so release needs no synchroniser.
// loop_mode, n_int and frac come from REF registers that change only while mmd_rst_n is low.
//
// First moduli, for N = n + f. The MMD loads its pins while its rst_n is low and uses them for
// its first two cycles; the pins after its first out edge govern the third. FB edge k then lands
// at (phi + 1 + 2 M1 + ...) input periods after release, phi in (0, 1] (the MMD's synchroniser).
// M1 = n - 1 for f < 1/3, else n, keeps edges 1 and 2 within 5/3 input periods of k N periods;
// M3 brings edge 3 within one (mean within a half); the modulator then starts from its reset
// state, so its phase wander starts from zero.
`timescale 1ps / 1ps

module hutil_modulus (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        loop_mode,   // 0: M = 8 (search)
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    output logic [4:0]  m
);

    localparam logic [15:0] ONE_THIRD  = 16'd21846;   // ceil(65536 / 3)
    localparam logic [15:0] TWO_THIRDS = 16'd43691;   // ceil(2 * 65536 / 3)

    logic [1:0]  edges_q;            // FB edges since reset, saturating at 2
    logic [15:0] frac_step;
    logic [4:0]  m_mash, m_first, m_third;

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n)                edges_q <= 2'd0;
        else if (edges_q != 2'd2)  edges_q <= edges_q + 2'd1;
    end

    // No step on FB edge 1: the modulator's first step is on edge 2.
    assign frac_step = (edges_q == 2'd0) ? 16'd0 : frac;

    hutil_mash11 u_mash (
        .fb_clk (fb_clk),
        .rst_n  (rst_n),
        .n_int  (n_int),
        .frac   (frac_step),
        .m      (m_mash)
    );

    always_comb begin
        if (frac < ONE_THIRD) begin
            m_first = n_int - 5'd1;
            m_third = n_int + 5'd1;
        end else begin
            m_first = n_int;
            m_third = (frac >= TWO_THIRDS) ? n_int + 5'd1 : n_int;
        end

        if (!loop_mode)              m = 5'd8;
        else if (edges_q == 2'd0)    m = m_first;
        else if (edges_q == 2'd1)    m = m_third;
        else                         m = m_mash;
    end

endmodule
