// hutil_cpcal: the charge pump's magnitude code, by successive approximation against the
// calibration comparator while the sequencer searches the band.
`timescale 1ps / 1ps

module hutil_cpcal #(
    parameter logic [5:0] NOMINAL             // icp_cal after reset (hutil_ctrl's PUMP_NOMINAL)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start_take,     // START taken: a calibration is due
    input  logic       search,         // the sequencer is in SEARCH from this edge on
    input  logic [5:0] settle,         // REF cycles from a code change to cal_clk's rise; 0 acts as 1
    input  logic       override,       // override_code on the pins, no calibration
    input  logic [5:0] override_code,
    input  logic       icmp,           // comparator, held from cal_clk's rise: 1 = current too large
    output logic [5:0] icp_cal,
    output logic       cal_en,
    output logic       cal_clk,
    output logic       running_next,   // cal_en's next value: the pump's trim is held at unit
    output logic       busy,           // a calibration runs: SEARCH must not end
    output logic       fail,           // the last calibration ended at 0 or 63 out of reach
    output logic       event_fail      // one cycle, when it ends so
);

    localparam logic [5:0] MID = 6'd32;   // the search's first trial

    localparam logic [1:0] WAIT  = 2'd0;   // the code settles
    localparam logic [1:0] CLOCK = 2'd1;   // cal_clk high, two REF cycles
    localparam logic [1:0] READ  = 2'd2;   // icmp through the synchroniser

    logic       due_q, due_d;              // START seen, calibration not yet complete
    logic       running_q, running_d;
    logic [1:0] phase_q, phase_d;
    logic [5:0] timer_q, timer_d;
    logic [2:0] bit_q, bit_d;              // bit on trial
    logic       at_zero_q, at_zero_d;      // the extra decision on code 0 itself
    logic [5:0] trial_q, trial_d;
    logic [5:0] result_q, result_d;        // last complete calibration; NOMINAL after reset
    logic       fail_q, fail_d;
    logic       cal_clk_d, event_fail_d;
    logic [5:0] icp_cal_d;
    logic       icmp_sync1_q, icmp_sync2_q;
    logic [5:0] wait_length, kept;
    logic       go;

    assign go          = search && !override;
    assign wait_length = (settle == 6'd0) ? 6'd0 : settle - 6'd1;
    // the trial bit stays while the current is not too large
    assign kept        = icmp_sync2_q ? trial_q & ~(6'd1 << bit_q) : trial_q;

    always_comb begin
        due_d        = due_q || start_take;
        running_d    = running_q;
        phase_d      = phase_q;
        timer_d      = timer_q;
        bit_d        = bit_q;
        at_zero_d    = at_zero_q;
        trial_d      = trial_q;
        result_d     = result_q;
        fail_d       = start_take ? 1'b0 : fail_q;
        cal_clk_d    = 1'b0;
        event_fail_d = 1'b0;

        if (!go || start_take) begin
            // not searching (or aborted by STOP, START or HOP): the last result, nothing running
            running_d = 1'b0;
        end else if (!running_q) begin
            if (due_q) begin
                running_d = 1'b1;
                phase_d   = WAIT;
                timer_d   = wait_length;
                bit_d     = 3'd5;
                at_zero_d = 1'b0;
                trial_d   = MID;
            end
        end else begin
            case (phase_q)
                WAIT: if (timer_q != 6'd0) timer_d = timer_q - 6'd1;
                      else begin
                          phase_d   = CLOCK;
                          timer_d   = 6'd1;
                          cal_clk_d = 1'b1;
                      end

                CLOCK: if (timer_q != 6'd0) begin
                           timer_d   = timer_q - 6'd1;
                           cal_clk_d = 1'b1;
                       end else begin
                           // sample of icmp one REF cycle after cal_clk falls, through two flops
                           phase_d = READ;
                           timer_d = 6'd1;
                       end

                default: if (timer_q != 6'd0) timer_d = timer_q - 6'd1;
                         else if (!at_zero_q && bit_q != 3'd0) begin
                             trial_d = kept | (6'd1 << (bit_q - 3'd1));
                             bit_d   = bit_q - 3'd1;
                             phase_d = WAIT;
                             timer_d = wait_length;
                         end else if (!at_zero_q && kept == 6'd0) begin
                             // code 1 was too large: code 0 has had no decision of its own
                             trial_d   = 6'd0;
                             at_zero_d = 1'b1;
                             phase_d   = WAIT;
                             timer_d   = wait_length;
                         end else begin
                             // 63 still not too large, or 0 still too large: out of reach
                             running_d    = 1'b0;
                             due_d        = 1'b0;
                             result_d     = at_zero_q ? 6'd0 : kept;
                             fail_d       = at_zero_q ? icmp_sync2_q : (kept == 6'd63);
                             event_fail_d = fail_d;
                         end
            endcase
        end

        icp_cal_d = override ? override_code : (running_d ? trial_d : result_d);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            icmp_sync1_q <= 1'b0;
            icmp_sync2_q <= 1'b0;
            due_q        <= 1'b1;
            running_q    <= 1'b0;
            phase_q      <= WAIT;
            timer_q      <= '0;
            bit_q        <= 3'd5;
            at_zero_q    <= 1'b0;
            trial_q      <= MID;
            result_q     <= NOMINAL;
            fail_q       <= 1'b0;
            icp_cal      <= NOMINAL;
            cal_en       <= 1'b0;
            cal_clk      <= 1'b0;
            event_fail   <= 1'b0;
        end else begin
            icmp_sync1_q <= icmp;
            icmp_sync2_q <= icmp_sync1_q;
            due_q        <= due_d;
            running_q    <= running_d;
            phase_q      <= phase_d;
            timer_q      <= timer_d;
            bit_q        <= bit_d;
            at_zero_q    <= at_zero_d;
            trial_q      <= trial_d;
            result_q     <= result_d;
            fail_q       <= fail_d;
            icp_cal      <= icp_cal_d;
            cal_en       <= running_d;
            cal_clk      <= cal_clk_d && running_d;
            event_fail   <= event_fail_d;
        end
    end

    assign running_next = running_d;
    assign busy         = running_q;
    assign fail         = fail_q;

endmodule
