// hutil_mash11: MASH 1-1 delta-sigma modulator for the multi-modulus divider's modulus.
`timescale 1ps / 1ps

module hutil_mash11 (
    input  logic        fb_clk,   // FB, the MMD's output: one modulator step per divider cycle
    input  logic        rst_n,    // asynchronous, active low
    input  logic [4:0]  n_int,    // integer part of N, 8 .. 14; steady while fb_clk runs
    input  logic [15:0] frac,     // fractional part of N, times 65536; steady while fb_clk runs
    output logic [4:0]  m         // modulus for the next divider cycle, n_int - 1 .. n_int + 2
);

    logic [15:0] e1_q, e2_q;      // accumulator residues
    logic        c2_q;            // c2[n-1]
    logic [1:0]  yp_q;            // y[n] + 1: 0 .. 3 for y = -1 .. 2

    logic [15:0] e1_d, e2_d;
    logic        c1, c2;
    logic [1:0]  yp_d;

    always_comb begin
        {c1, e1_d} = {1'b0, e1_q} + {1'b0, frac};
        {c2, e2_d} = {1'b0, e2_q} + {1'b0, e1_d};
        // y + 1 = c1 + c2 + (1 - c2[n-1]): 0 .. 3, never wraps in two bits.
        yp_d = {1'b0, c1} + {1'b0, c2} + {1'b0, ~c2_q};
    end

    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            e1_q <= '0;
            e2_q <= '0;
            c2_q <= 1'b0;
            yp_q <= 2'd1;
        end else begin
            e1_q <= e1_d;
            e2_q <= e2_d;
            c2_q <= c2;
            yp_q <= yp_d;
        end
    end

    // m reads n_int through reset (y + 1 resets to 1), so the MMD's first count is the integer
    // modulus. n_int + y = n_int - 1 + (y + 1); n_int >= 8 keeps it from wrapping, n_int <= 14
    // below 17.
    assign m = n_int + {3'b000, yp_q} - 5'd1;

endmodule
