// hutil_loop_settle: the feedback divider's behaviour around the real modulator, as ngspice's
// d_cosim sees it in the loop bench's settling run.
`timescale 1ps / 1ps

// One vector each way, XSPICE lists most significant bit first. The MMD's clock-to-out delay is
// the deck's d_cosim delay, set per corner.
module hutil_loop_settle (
    input  wire  [22:0] din,    // {out2, rst_n, n_int[4:0], frac[15:0]}
    output logic [5:0]  dout    // {fb, m[4:0]}
);

    wire        out2  = din[22];
    wire        rst_n = din[21];
    wire  [4:0] m;
    logic       fb;
    logic [4:0] count;          // OUT2 rising edges since the last reload
    logic [4:0] m_cur;          // modulus of the cycle in progress
    logic       first;          // the first cycle after reset is still running

    hutil_mash11 u_mash (
        .fb_clk (fb),
        .rst_n  (rst_n),
        .n_int  (din[20:16]),
        .frac   (din[15:0]),
        .m      (m)
    );

    // hutil_mmd: out rises on the OUT2 edge that ends a cycle of m_cur edges and stays high
    // for one OUT2 period; at that reload the next cycle takes the M that the modulator put on
    // the pins after the previous reload (one cycle of latency). After reset: 8, 8, then M.
    always_ff @(posedge out2 or negedge rst_n) begin
        if (!rst_n) begin
            count  <= 5'd1;
            m_cur  <= 5'd8;
            first  <= 1'b1;
            fb     <= 1'b0;
        end else if (count == m_cur) begin
            count  <= 5'd1;
            m_cur  <= first ? 5'd8 : m;
            first  <= 1'b0;
            fb     <= 1'b1;
        end else begin
            count  <= count + 5'd1;
            fb     <= 1'b0;
        end
    end

    assign dout = {fb, m};

endmodule
