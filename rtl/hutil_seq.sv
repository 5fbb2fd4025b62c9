// hutil_seq: start-up, hop and recovery sequencer on the REF clock.
`timescale 1ps / 1ps

module hutil_seq (
    input  logic        clk,
    input  logic        rst_n,

    // requests
    input  logic        start_take,
    input  logic        hop_take,
    input  logic        stop,
    input  logic        table_cal,
    input  logic        rerun,
    input  logic [20:0] channel,          // N taken, x 65536
    input  logic        band_override,
    input  logic [4:0]  band_override_code,
    input  logic [7:0]  precharge_cold,
    input  logic [7:0]  precharge_hop,
    input  logic [5:0]  close_wait,
    input  logic [7:0]  fast_length,

    // band search
    output logic        search_start,
    output logic [20:0] search_target,
    input  logic        search_done,
    input  logic        search_miss,
    input  logic [4:0]  search_band,

    // the charge pump's calibration
    output logic        search_next,      // SEARCH from this edge on
    input  logic        pump_busy,        // the calibration runs: SEARCH waits for its end
    input  logic        pump_unit_trim,   // icp_trim at its unit code while the calibration runs

    // band table
    input  logic        table_hit,
    input  logic [4:0]  table_band,
    input  logic [15:0] table_valid,
    input  logic [20:0] scan_channel,
    output logic [3:0]  scan_entry,
    output logic        store,
    output logic        store_scan,
    output logic        clear_drift,
    output logic [4:0]  found,

    // lock detector
    input  logic        lock_good,
    input  logic        lock_lost,
    output logic        lock_enable,

    // band to trim
    output logic [4:0]  band_next,
    input  logic [2:0]  trim_next,

    // pins
    output logic        en,
    output logic        hold,
    output logic        pre,
    output logic        fast,
    output logic        pfd_rst_n,
    output logic        mmd_rst_n,
    output logic [4:0]  band,
    output logic [2:0]  icp_trim,

    // FB side
    output logic        loop_mode,
    output logic [20:0] loop_channel,

    // status
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [3:0]  state,
    output logic [1:0]  attempts,
    output logic        event_lock,
    output logic        event_loss,
    output logic        event_fail
);

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] PRECHARGE = 4'd1;
    localparam logic [3:0] SEARCH    = 4'd2;
    localparam logic [3:0] CLOSE     = 4'd3;
    localparam logic [3:0] FAST      = 4'd4;
    localparam logic [3:0] ACQUIRE   = 4'd5;
    localparam logic [3:0] LOCKED    = 4'd6;
    localparam logic [3:0] HOP       = 4'd7;
    localparam logic [3:0] REARM     = 4'd8;
    localparam logic [3:0] FAIL      = 4'd9;

    localparam logic [9:0] ACQUIRE_LIMIT = 10'd999;   // 4 us from the close
    localparam logic [1:0] RETRIES       = 2'd2;
    localparam logic [7:0] REARM_CYCLES  = 8'd2;
    localparam logic [2:0] UNIT_TRIM     = 3'd4;      // 80 uA

    logic [3:0]  state_q, state_d;
    logic [7:0]  timer_q, timer_d;
    logic [9:0]  acquire_q, acquire_d;
    logic [1:0]  attempts_q, attempts_d;
    logic [4:0]  band_use_q, band_use_d;
    logic [4:0]  found_q, found_d;
    logic        scanning_q, scanning_d;
    logic [3:0]  scan_entry_q, scan_entry_d;
    logic        loop_mode_q, loop_mode_d;
    logic [20:0] loop_channel_q, loop_channel_d;
    logic        cal_done_q, cal_done_d;
    logic        cal_fail_q, cal_fail_d;
    logic        search_start_q, search_start_d;
    logic        search_held_q, search_held_d;   // the band search ended; the pump's calibration runs
    logic        store_d, store_scan_d, clear_drift_d;
    logic        event_loss_d, event_fail_d;
    logic        loop_closed, search_mode;
    logic [4:0]  first_entry, next_entry;     // bit 4: none
    logic        first_none, next_none;
    logic [3:0]  first_index, next_index;

    function automatic logic [7:0] length(input logic [7:0] cycles);
        return (cycles == 8'd0) ? 8'd0 : cycles - 8'd1;
    endfunction

    // first valid entry at or after 'from'
    function automatic logic [4:0] first_valid(input logic [15:0] valid, input logic [4:0] from);
        logic [4:0] result;
        result = 5'b10000;
        for (int i = 15; i >= 0; i--)
            if (valid[i] && 5'(i) >= from) result = {1'b0, 4'(i)};
        return result;     // bit 4: none
    endfunction

    assign first_entry = first_valid(table_valid, 5'd0);
    assign next_entry  = first_valid(table_valid, {1'b0, scan_entry_q} + 5'd1);
    assign {first_none, first_index} = first_entry;
    assign {next_none, next_index}   = next_entry;

    assign loop_closed = (state_q == FAST) || (state_q == ACQUIRE) || (state_q == LOCKED);
    assign search_mode = (state_q == IDLE) || (state_q == FAIL) || (state_q == PRECHARGE)
                      || (state_q == SEARCH);

    always_comb begin
        state_d        = state_q;
        timer_d        = (timer_q == 8'd0) ? 8'd0 : timer_q - 8'd1;
        acquire_d      = (acquire_q == ACQUIRE_LIMIT) ? acquire_q : acquire_q + 10'd1;
        attempts_d     = attempts_q;
        band_use_d     = band_use_q;
        found_d        = found_q;
        scanning_d     = scanning_q;
        scan_entry_d   = scan_entry_q;
        loop_mode_d    = loop_mode_q;
        loop_channel_d = loop_channel_q;
        cal_done_d     = cal_done_q;
        cal_fail_d     = cal_fail_q;
        search_start_d = 1'b0;
        search_held_d  = 1'b0;
        store_d        = 1'b0;
        store_scan_d   = 1'b0;
        clear_drift_d  = 1'b0;
        event_loss_d   = 1'b0;
        event_fail_d   = 1'b0;

        if (stop) begin
            state_d     = IDLE;
            loop_mode_d = 1'b0;
            cal_fail_d  = 1'b0;
        end else if (start_take || (hop_take && !loop_closed)) begin
            // cold start; the FB side passes through reset if it is in loop mode
            attempts_d = '0;
            cal_done_d = 1'b0;
            cal_fail_d = 1'b0;
            scanning_d = start_take && table_cal;
            if (search_mode) begin
                state_d = PRECHARGE;
                timer_d = length(precharge_cold);
            end else begin
                state_d     = REARM;
                timer_d     = length(REARM_CYCLES);
                loop_mode_d = 1'b0;
            end
        end else if (hop_take) begin
            attempts_d = '0;
            cal_fail_d = 1'b0;
            scanning_d = 1'b0;
            if (band_override || table_hit) begin
                band_use_d = band_override ? band_override_code : table_band;
                state_d    = HOP;
                timer_d    = length(precharge_hop);
            end else begin
                cal_done_d  = 1'b0;
                state_d     = REARM;
                timer_d     = length(REARM_CYCLES);
                loop_mode_d = 1'b0;
            end
        end else begin
            case (state_q)
                REARM: if (timer_q == 8'd0) begin
                    state_d = PRECHARGE;
                    timer_d = length(precharge_cold);
                end

                PRECHARGE: if (timer_q == 8'd0) begin
                    if (band_override) begin
                        band_use_d     = band_override_code;
                        state_d        = CLOSE;
                        timer_d        = length({2'd0, close_wait < 6'd2 ? 6'd2 : close_wait});
                        loop_mode_d    = 1'b1;
                        loop_channel_d = channel;
                    end else begin
                        state_d        = SEARCH;
                        search_start_d = 1'b1;
                        if (scanning_q && !first_none)
                            scan_entry_d = first_index;
                        else
                            scanning_d = 1'b0;
                    end
                end

                SEARCH: if (search_done || search_held_q) begin
                    if (scanning_q) begin
                        store_scan_d   = 1'b1;
                        search_start_d = 1'b1;
                        if (!next_none)
                            scan_entry_d = next_index;
                        else begin
                            scanning_d    = 1'b0;
                            clear_drift_d = 1'b1;
                        end
                    end else if (search_miss) begin
                        state_d      = FAIL;
                        cal_fail_d   = 1'b1;
                        event_fail_d = 1'b1;
                    end else if (pump_busy) begin
                        search_held_d = 1'b1;
                    end else begin
                        store_d        = 1'b1;
                        band_use_d     = search_band;
                        found_d        = search_band;
                        cal_done_d     = 1'b1;
                        state_d        = CLOSE;
                        timer_d        = length({2'd0, close_wait < 6'd2 ? 6'd2 : close_wait});
                        loop_mode_d    = 1'b1;
                        loop_channel_d = channel;
                    end
                end

                HOP: if (timer_q == 8'd0) begin
                    state_d        = CLOSE;
                    timer_d        = length({2'd0, close_wait < 6'd2 ? 6'd2 : close_wait});
                    loop_mode_d    = 1'b1;
                    loop_channel_d = channel;
                end

                CLOSE: if (timer_q == 8'd0) begin
                    state_d   = FAST;
                    timer_d   = length(fast_length);
                    acquire_d = '0;
                end

                FAST: if (timer_q == 8'd0) state_d = ACQUIRE;

                ACQUIRE: begin
                    if (lock_good) state_d = LOCKED;
                    else if (acquire_q == ACQUIRE_LIMIT) begin
                        if (attempts_q == RETRIES) begin
                            state_d      = FAIL;
                            cal_fail_d   = 1'b1;
                            event_fail_d = 1'b1;
                            loop_mode_d  = 1'b0;
                        end else begin
                            // fall back to a search at the N taken
                            attempts_d  = attempts_q + 2'd1;
                            cal_done_d  = 1'b0;
                            state_d     = REARM;
                            timer_d     = length(REARM_CYCLES);
                            loop_mode_d = 1'b0;
                        end
                    end
                end

                LOCKED: if (lock_lost) begin
                    event_loss_d = 1'b1;
                    if (rerun) begin
                        attempts_d  = '0;
                        cal_done_d  = 1'b0;
                        state_d     = REARM;
                        timer_d     = length(REARM_CYCLES);
                        loop_mode_d = 1'b0;
                    end
                end

                default: ;
            endcase
        end
    end

    assign band_next   = (state_d == SEARCH) ? search_band : band_use_d;
    assign search_next = (state_d == SEARCH);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q        <= IDLE;
            timer_q        <= '0;
            acquire_q      <= '0;
            attempts_q     <= '0;
            band_use_q     <= '0;
            found_q        <= '0;
            scanning_q     <= 1'b0;
            scan_entry_q   <= '0;
            loop_mode_q    <= 1'b0;
            loop_channel_q <= {5'd8, 16'd0};
            cal_done_q     <= 1'b0;
            cal_fail_q     <= 1'b0;
            search_start_q <= 1'b0;
            search_held_q  <= 1'b0;
            event_loss     <= 1'b0;
            event_fail     <= 1'b0;
            event_lock     <= 1'b0;
            en             <= 1'b0;
            hold           <= 1'b1;
            pre            <= 1'b0;
            fast           <= 1'b0;
            pfd_rst_n      <= 1'b0;
            mmd_rst_n      <= 1'b0;
            band           <= '0;
            icp_trim       <= 3'd4;
            lock_enable    <= 1'b0;
            locked         <= 1'b0;
        end else begin
            state_q        <= state_d;
            timer_q        <= timer_d;
            acquire_q      <= acquire_d;
            attempts_q     <= attempts_d;
            band_use_q     <= band_use_d;
            found_q        <= found_d;
            scanning_q     <= scanning_d;
            scan_entry_q   <= scan_entry_d;
            loop_mode_q    <= loop_mode_d;
            loop_channel_q <= loop_channel_d;
            cal_done_q     <= cal_done_d;
            cal_fail_q     <= cal_fail_d;
            search_start_q <= search_start_d;
            search_held_q  <= search_held_d;
            event_loss     <= event_loss_d;
            event_fail     <= event_fail_d;

            // Pins from the next state: each changes on a REF edge, without glitches. mmd_rst_n,
            // the FB side's asynchronous reset, is low in IDLE, FAIL, REARM and CLOSE, the only
            // states on whose entry loop_mode and loop_channel change.
            en        <= !(state_d == IDLE || state_d == FAIL);
            hold      <= !(state_d == CLOSE || state_d == FAST || state_d == ACQUIRE || state_d == LOCKED);
            pre       <= (state_d == PRECHARGE) || (state_d == HOP);
            fast      <= (state_d == FAST);
            pfd_rst_n <= (state_d == FAST) || (state_d == ACQUIRE) || (state_d == LOCKED);
            mmd_rst_n <= !(state_d == IDLE || state_d == FAIL || state_d == REARM || state_d == CLOSE);
            band      <= band_next;
            icp_trim  <= pump_unit_trim ? UNIT_TRIM : trim_next;
            lock_enable <= (state_d == FAST) || (state_d == ACQUIRE) || (state_d == LOCKED);
            locked      <= (state_d == LOCKED) && lock_good;
            event_lock  <= !locked && (state_d == LOCKED) && lock_good;
        end
    end

    // table writes in the cycle of search_done, while scan_entry and the search's band are its own
    assign store         = store_d;
    assign store_scan    = store_scan_d;
    assign clear_drift   = clear_drift_d;
    assign search_start  = search_start_q;
    assign search_target = scanning_q ? scan_channel : channel;
    assign scan_entry    = scan_entry_q;
    assign found         = found_q;
    assign loop_mode     = loop_mode_q;
    assign loop_channel  = loop_channel_q;
    assign cal_done      = cal_done_q;
    assign cal_fail      = cal_fail_q;
    assign state         = state_q;
    assign attempts      = attempts_q;

endmodule
