// hutil_modulus: the MMD's modulus: 8 for the band search, then first moduli and the MASH 1-1.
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

    // rst_n is mmd_rst_n, which holds FB low: the MMD gives no FB edge for M + 1 input periods
    // after it rises, so its release needs no synchroniser. loop_mode, n_int and frac come from
    // REF registers that change only while it is low.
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

    // first moduli: edges 1 and 2 within 5/3 input periods of REF's, edge 3 within one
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
