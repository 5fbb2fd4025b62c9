// Behaviour of hutil_mmd at its pins, for the logic's benches (not synthesised).
`timescale 1ps / 1ps

module hutil_mmd_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] m,
    output logic       out
);

    logic [1:0] sync;
    logic [4:0] held, next_modulus, count;
    logic [2:0] since_out;

    always @(negedge rst_n or m) begin
        if (!rst_n) begin
            held         = m;
            next_modulus = m;
        end
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync      <= 2'b00;
            count     <= 5'd0;
            out       <= 1'b0;
            since_out <= 3'd7;
        end else begin
            sync <= {sync[0], 1'b1};
            out  <= 1'b0;
            if (sync[1]) begin
                if (since_out != 3'd7) since_out <= since_out + 3'd1;
                if (since_out == 3'd2) held <= m;     // third clk edge after out rose
                if (count + 5'd1 == next_modulus) begin
                    count        <= 5'd0;
                    out          <= 1'b1;
                    next_modulus <= held;
                    since_out    <= 3'd0;
                end else begin
                    count <= count + 5'd1;
                end
            end
        end
    end

endmodule
