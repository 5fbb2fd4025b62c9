// hutil_lockdet: lock and loss of lock from FB counts over 32 REF cycles and the PFD's pulses.
`timescale 1ps / 1ps

module hutil_lockdet (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,       // loop closed; low clears the detector
    input  logic [7:0] count,        // FB edges, hutil_edgecount
    input  logic       pfd_up,       // asynchronous
    input  logic       pfd_dn,
    output logic       locked,
    output logic       lost          // one cycle, when locked falls
);

    localparam logic [4:0] START_CYCLES = 5'd4;    // the Gray count's latency after the close
    localparam logic [2:0] GOOD_TO_LOCK = 3'd7;    // 8 good windows in a row
    localparam logic [7:0] EXPECTED     = 8'd32;

    // UP or DN still high at the REF falling edge, then two REF flops against metastability.
    logic pump_fall_q, pump_sync1_q, pump_sync2_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) pump_fall_q <= 1'b0;
        else        pump_fall_q <= pfd_up | pfd_dn;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pump_sync1_q <= 1'b0;
            pump_sync2_q <= 1'b0;
        end else begin
            pump_sync1_q <= pump_fall_q;
            pump_sync2_q <= pump_sync1_q;
        end
    end

    logic       running_q;           // windows have begun
    logic [4:0] timer_q;
    logic [7:0] base_q;
    logic       pump_seen_q;
    logic [2:0] good_run_q;
    logic       bad_run_q;           // one failing window while locked

    logic [7:0] edges;
    logic       good;

    assign edges = count - base_q;
    assign good  = (edges >= EXPECTED - 8'd1) && (edges <= EXPECTED + 8'd1)
                   && !pump_seen_q && !pump_sync2_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running_q   <= 1'b0;
            timer_q     <= '0;
            base_q      <= '0;
            pump_seen_q <= 1'b0;
            good_run_q  <= '0;
            bad_run_q   <= 1'b0;
            locked      <= 1'b0;
            lost        <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!enable) begin
                running_q   <= 1'b0;
                timer_q     <= START_CYCLES - 5'd1;
                pump_seen_q <= 1'b0;
                good_run_q  <= '0;
                bad_run_q   <= 1'b0;
                locked      <= 1'b0;
            end else if (!running_q) begin
                if (timer_q != 0) timer_q <= timer_q - 5'd1;
                else begin
                    running_q   <= 1'b1;
                    base_q      <= count;
                    timer_q     <= 5'd31;
                    pump_seen_q <= 1'b0;
                end
            end else if (timer_q != 0) begin
                timer_q     <= timer_q - 5'd1;
                pump_seen_q <= pump_seen_q | pump_sync2_q;
            end else begin
                // end of a window: the next one starts on this edge
                base_q      <= count;
                timer_q     <= 5'd31;
                pump_seen_q <= 1'b0;
                if (good) begin
                    bad_run_q <= 1'b0;
                    if (!locked) begin
                        if (good_run_q == GOOD_TO_LOCK) locked <= 1'b1;
                        else                            good_run_q <= good_run_q + 3'd1;
                    end
                end else begin
                    good_run_q <= '0;
                    if (locked) begin
                        if (bad_run_q) begin
                            locked    <= 1'b0;
                            lost      <= 1'b1;
                            bad_run_q <= 1'b0;
                        end else begin
                            bad_run_q <= 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule
