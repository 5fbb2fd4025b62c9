// hutil_bandcal: binary band search by frequency count, with the loop held and M = 8.
`timescale 1ps / 1ps

module hutil_bandcal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,        // begins (or restarts) a search for target
    input  logic [20:0] target,       // N x 65536
    input  logic [9:0]  tolerance,    // largest miss, 1/1024 of the target
    input  logic [7:0]  count,        // FB edges, hutil_edgecount
    output logic [4:0]  band,
    output logic        done,         // one cycle; band is the result
    output logic        miss,         // with done: the result misses by more than tolerance
    output logic [7:0]  count_chosen, // 64-cycle counts of the result and the other neighbour
    output logic [7:0]  count_other
);

    localparam logic [2:0] SETTLE_CYCLES = 3'd6;   // band pin, VCO, FB, then the Gray count's latency

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] WINDOW = 2'd2;
    localparam logic [1:0] CHECK  = 2'd3;

    logic [1:0]  state_q;
    logic [2:0]  bit_q;              // bit on trial
    logic        near_q;             // window on the neighbour of the last trial
    logic [5:0]  timer_q;
    logic [7:0]  base_q;
    logic [20:0] target_q;
    logic [4:0]  first_code_q;       // bit-0 trial code
    logic [7:0]  first_count_q;
    logic [21:0] first_distance_q;
    logic [21:0] distance_q;         // of the result
    logic [9:0]  tolerance_q;        // shifted right as the product builds
    logic [30:0] addend_q;           // target, shifted left
    logic [31:0] allowed_q;          // target x tolerance, built over the first ten cycles

    logic [7:0]  edges;
    logic        wide_window;
    logic [21:0] scaled, distance;
    logic        too_fast;

    // A higher code is a lower frequency. W REF cycles at M = 8 give 8 N W / 64 FB edges at the
    // target, so count x 2^13 (W = 64) or x 2^14 (W = 32) is compared with N x 65536.
    assign edges       = count - base_q;
    assign wide_window = near_q || (bit_q <= 3'd2);
    assign scaled      = wide_window ? {1'b0, edges, 13'd0} : {edges, 14'd0};
    assign too_fast    = scaled > {1'b0, target_q};
    assign distance    = too_fast ? scaled - {1'b0, target_q} : {1'b0, target_q} - scaled;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q          <= IDLE;
            bit_q            <= 3'd4;
            near_q           <= 1'b0;
            timer_q          <= '0;
            base_q           <= '0;
            target_q         <= '0;
            first_code_q     <= '0;
            first_count_q    <= '0;
            first_distance_q <= '0;
            distance_q       <= '0;
            tolerance_q      <= '0;
            addend_q         <= '0;
            allowed_q        <= '0;
            band             <= '0;
            done             <= 1'b0;
            miss             <= 1'b0;
            count_chosen     <= '0;
            count_other      <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                target_q    <= target;
                tolerance_q <= tolerance;
                addend_q    <= {10'd0, target};
                allowed_q   <= '0;
                band        <= 5'b10000;
                bit_q       <= 3'd4;
                near_q      <= 1'b0;
                miss        <= 1'b0;
                timer_q     <= {3'd0, SETTLE_CYCLES - 3'd1};
                state_q     <= SETTLE;
            end else begin
                // shift and add: no search ends within ten cycles of its start
                if (tolerance_q[0]) allowed_q <= allowed_q + {1'b0, addend_q};
                tolerance_q <= tolerance_q >> 1;
                addend_q    <= addend_q << 1;

                case (state_q)
                    SETTLE: begin
                        if (timer_q != 0) timer_q <= timer_q - 6'd1;
                        else begin
                            base_q  <= count;
                            timer_q <= wide_window ? 6'd63 : 6'd31;
                            state_q <= WINDOW;
                        end
                    end

                    WINDOW: begin
                        if (timer_q != 0) timer_q <= timer_q - 6'd1;
                        else if (near_q) begin
                            // nearer of the two; the bit-0 trial wins a tie
                            if (distance < first_distance_q) begin
                                distance_q   <= distance;
                                count_chosen <= edges;
                                count_other  <= first_count_q;
                            end else begin
                                band         <= first_code_q;
                                distance_q   <= first_distance_q;
                                count_chosen <= first_count_q;
                                count_other  <= edges;
                            end
                            state_q <= CHECK;
                        end else if (bit_q != 3'd0) begin
                            // keep the bit while too fast, try the next one
                            band[bit_q]        <= too_fast;
                            band[bit_q - 3'd1] <= 1'b1;
                            bit_q              <= bit_q - 3'd1;
                            timer_q            <= {3'd0, SETTLE_CYCLES - 3'd1};
                            state_q            <= SETTLE;
                        end else begin
                            first_code_q     <= band;
                            first_count_q    <= edges;
                            first_distance_q <= distance;
                            if (too_fast && band == 5'd31) begin
                                distance_q   <= distance;
                                count_chosen <= edges;
                                count_other  <= '0;
                                state_q      <= CHECK;
                            end else begin
                                band    <= too_fast ? band + 5'd1 : band - 5'd1;
                                near_q  <= 1'b1;
                                timer_q <= {3'd0, SETTLE_CYCLES - 3'd1};
                                state_q <= SETTLE;
                            end
                        end
                    end

                    CHECK: begin
                        done    <= 1'b1;
                        // distance / target > tolerance / 1024
                        miss    <= {distance_q, 10'd0} > allowed_q;
                        state_q <= IDLE;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
