// hutil_edgecount: FB rising edges counted in FB, read in REF through a Gray code.
`timescale 1ps / 1ps

module hutil_edgecount (
    input  logic       fb_clk,
    input  logic       fb_rst_n,     // mmd_rst_n: FB is held low while it is low
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    output logic [7:0] count         // modulo 256, three REF edges behind FB
);

    logic [7:0] binary_q, gray_q, binary_next;
    logic [7:0] sync1_q, sync2_q;

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        logic [7:0] result;
        result[7] = gray[7];
        for (int i = 6; i >= 0; i--) result[i] = result[i + 1] ^ gray[i];
        return result;
    endfunction

    assign binary_next = binary_q + 8'd1;

    // FB side: the Gray register feeds the synchroniser with no logic between.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            binary_q <= '0;
            gray_q   <= '0;
        end else begin
            binary_q <= binary_next;
            gray_q   <= binary_next ^ (binary_next >> 1);
        end
    end

    // REF side: one bit moves per FB edge, so each sample is this count or the one before.
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            sync1_q <= '0;
            sync2_q <= '0;
            count   <= '0;
        end else begin
            sync1_q <= gray_q;
            sync2_q <= sync1_q;
            count   <= gray_to_binary(sync2_q);
        end
    end

endmodule
