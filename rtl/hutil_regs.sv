// hutil_regs: register block on the REF clock.
`timescale 1ps / 1ps

module hutil_regs #(
    parameter logic [5:0] RESET_PUMP_CODE     // BAND_OVR.PUMP after reset (hutil_ctrl's PUMP_NOMINAL)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // to the sequencer
    output logic        start_take,      // one cycle; the N taken is already on n_int, frac
    output logic        hop_take,
    output logic        stop,
    output logic        table_cal,
    output logic        rerun,
    output logic [4:0]  n_int,
    output logic [15:0] frac,
    output logic        band_override,
    output logic [4:0]  band_override_code,
    output logic [9:0]  cal_tol,
    output logic [7:0]  precharge_cold,
    output logic [7:0]  precharge_hop,
    output logic [5:0]  close_wait,
    output logic [7:0]  fast_length,
    output logic        pump_override,
    output logic [5:0]  pump_override_code,
    output logic [5:0]  pump_settle,

    // band table and trim table
    output logic [3:0]  table_entry,
    output logic        table_word,
    output logic        table_write,
    input  logic [15:0] table_rdata,
    output logic        trim_write,
    output logic [4:0]  trim_write_band,
    output logic [2:0]  trim_write_code,
    output logic [4:0]  trim_select,
    input  logic [2:0]  trim_selected,

    // status
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        pump_fail,
    input  logic [5:0]  pump_code,
    input  logic [4:0]  band,
    input  logic [3:0]  state,
    input  logic [1:0]  attempts,
    input  logic [5:0]  drift,
    input  logic [4:0]  found,
    input  logic [7:0]  count_chosen,
    input  logic [7:0]  count_other,
    input  logic        event_lock,
    input  logic        event_loss,
    input  logic        event_fail,
    output logic        irq
);

    // register map
    localparam logic [3:0] ADDR_CTRL         = 4'h0;
    localparam logic [3:0] ADDR_N_INT        = 4'h1;
    localparam logic [3:0] ADDR_FRAC         = 4'h2;
    localparam logic [3:0] ADDR_BAND_OVR     = 4'h3;
    localparam logic [3:0] ADDR_TABLE_IDX    = 4'h4;
    localparam logic [3:0] ADDR_TABLE_DATA   = 4'h5;
    localparam logic [3:0] ADDR_CAL_TOL      = 4'h6;
    localparam logic [3:0] ADDR_TRIM         = 4'h7;
    localparam logic [3:0] ADDR_PRECHARGE    = 4'h8;
    localparam logic [3:0] ADDR_CLOSE        = 4'h9;
    localparam logic [3:0] ADDR_STATUS       = 4'hA;
    localparam logic [3:0] ADDR_IRQ          = 4'hB;
    localparam logic [3:0] ADDR_DRIFT        = 4'hC;
    localparam logic [3:0] ADDR_COUNT        = 4'hD;
    localparam logic [3:0] ADDR_N_TAKEN_INT  = 4'hE;
    localparam logic [3:0] ADDR_N_TAKEN_FRAC = 4'hF;

    // CTRL bits
    localparam int CTRL_START     = 0;
    localparam int CTRL_HOP       = 1;
    localparam int CTRL_TABLE_CAL = 2;
    localparam int CTRL_RERUN     = 3;
    localparam int CTRL_STOP      = 4;

    // reset values
    localparam logic [7:0]  RESET_N_INT     = 8'd8;
    localparam logic [15:0] RESET_FRAC      = 16'd0;
    // 7.0 %: the bank's mid-window steps reach 13.5 % at ss, so a reachable target can lie 6.8 %
    // from the nearer band; a band reaches 7.7 to 8.1 % either way at ss, 125 C
    localparam logic [9:0]  RESET_CAL_TOL   = 10'd72;
    localparam logic [7:0]  RESET_PRE_COLD  = 8'd96;     // 384 ns after en: the pump settles in 339 ns at ss
    localparam logic [7:0]  RESET_PRE_HOP   = 8'd16;
    localparam logic [5:0]  RESET_CLOSE     = 6'd16;     // 64 ns after hold: 43 ns at ss
    localparam logic [7:0]  RESET_FAST      = 8'd125;    // 500 ns: shorter lengthens the hops at ss
    localparam logic [5:0]  RESET_PUMP_SETTLE = 6'd32;   // 128 ns a step

    // legal N: 8.0 .. 14.4 (14 + 26214 / 65536)
    localparam logic [15:0] FRAC_LIMIT_14 = 16'd26214;

    logic [7:0]  shadow_int_q, taken_int_q;
    logic [15:0] shadow_frac_q;
    logic [3:0]  irq_enable_q, irq_flags_q, irq_flags_d;
    logic        range_err_q;
    logic [4:0]  table_entry_q;

    logic write_ctrl, legal, take, refuse;
    logic [3:0] irq_clear;

    assign write_ctrl = we && addr == ADDR_CTRL;
    assign legal = (shadow_int_q >= 8'd8 && shadow_int_q <= 8'd13)
                || (shadow_int_q == 8'd14 && shadow_frac_q <= FRAC_LIMIT_14);
    assign take   = write_ctrl && !wdata[CTRL_STOP] && (wdata[CTRL_START] || wdata[CTRL_HOP]) && legal;
    assign refuse = write_ctrl && !wdata[CTRL_STOP] && (wdata[CTRL_START] || wdata[CTRL_HOP]) && !legal;

    assign n_int         = taken_int_q[4:0];
    assign table_entry   = table_entry_q[3:0];
    assign table_word    = table_entry_q[4];
    assign table_write   = we && addr == ADDR_TABLE_DATA;
    assign trim_write      = we && addr == ADDR_TRIM && wdata[15];
    assign trim_write_band = wdata[12:8];
    assign trim_write_code = wdata[2:0];

    // events: set wins over a clear in the same cycle
    assign irq_clear   = (we && addr == ADDR_IRQ) ? wdata[3:0] : 4'd0;
    assign irq_flags_d = (irq_flags_q & ~irq_clear) | {refuse, event_fail, event_loss, event_lock};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_take         <= 1'b0;
            hop_take           <= 1'b0;
            stop               <= 1'b0;
            table_cal          <= 1'b0;
            rerun              <= 1'b0;
            irq_enable_q       <= '0;
            shadow_int_q       <= RESET_N_INT;
            shadow_frac_q      <= RESET_FRAC;
            taken_int_q        <= RESET_N_INT;
            frac               <= RESET_FRAC;
            band_override      <= 1'b0;
            band_override_code <= '0;
            pump_override      <= 1'b0;
            pump_override_code <= RESET_PUMP_CODE;
            pump_settle        <= RESET_PUMP_SETTLE;
            table_entry_q      <= '0;
            cal_tol            <= RESET_CAL_TOL;
            trim_select        <= '0;
            precharge_cold     <= RESET_PRE_COLD;
            precharge_hop      <= RESET_PRE_HOP;
            close_wait         <= RESET_CLOSE;
            fast_length        <= RESET_FAST;
            range_err_q        <= 1'b0;
            irq_flags_q        <= '0;
            irq                <= 1'b0;
            rdata              <= '0;
        end else begin
            start_take <= take && wdata[CTRL_START];
            hop_take   <= take && !wdata[CTRL_START];
            stop       <= write_ctrl && wdata[CTRL_STOP];
            if (take) begin
                taken_int_q <= shadow_int_q;
                frac        <= shadow_frac_q;
                range_err_q <= 1'b0;
            end
            if (refuse) range_err_q <= 1'b1;

            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        table_cal    <= wdata[CTRL_TABLE_CAL];
                        rerun        <= wdata[CTRL_RERUN];
                        irq_enable_q <= wdata[11:8];
                    end
                    ADDR_N_INT:     shadow_int_q  <= wdata[7:0];
                    ADDR_FRAC:      shadow_frac_q <= wdata;
                    ADDR_BAND_OVR: begin
                        band_override      <= wdata[15];
                        pump_override      <= wdata[14];
                        pump_override_code <= wdata[13:8];
                        band_override_code <= wdata[4:0];
                    end
                    ADDR_TABLE_IDX: table_entry_q <= wdata[4:0];
                    ADDR_CAL_TOL: begin
                        pump_settle <= wdata[15:10];
                        cal_tol     <= wdata[9:0];
                    end
                    ADDR_TRIM:      trim_select <= wdata[12:8];
                    ADDR_PRECHARGE: begin
                        precharge_cold <= wdata[7:0];
                        precharge_hop  <= wdata[15:8];
                    end
                    ADDR_CLOSE: begin
                        close_wait  <= wdata[5:0];
                        fast_length <= wdata[15:8];
                    end
                    default: ;
                endcase
            end

            irq_flags_q <= irq_flags_d;
            irq         <= |(irq_flags_d & irq_enable_q);

            // registered read: one cycle of latency
            case (addr)
                ADDR_CTRL:         rdata <= {4'd0, irq_enable_q, 4'd0, rerun, table_cal, 2'd0};
                ADDR_N_INT:        rdata <= {8'd0, shadow_int_q};
                ADDR_FRAC:         rdata <= shadow_frac_q;
                ADDR_BAND_OVR:     rdata <= {band_override, pump_override, pump_override_code, 3'd0, band_override_code};
                ADDR_TABLE_IDX:    rdata <= {11'd0, table_entry_q};
                ADDR_TABLE_DATA:   rdata <= table_rdata;
                ADDR_CAL_TOL:      rdata <= {pump_settle, cal_tol};
                ADDR_TRIM:         rdata <= {3'd0, trim_select, 5'd0, trim_selected};
                ADDR_PRECHARGE:    rdata <= {precharge_hop, precharge_cold};
                ADDR_CLOSE:        rdata <= {fast_length, 2'd0, close_wait};
                ADDR_STATUS:       rdata <= {pump_fail, attempts, state, band, range_err_q, cal_fail, cal_done, locked};
                ADDR_IRQ:          rdata <= {12'd0, irq_flags_q};
                ADDR_DRIFT:        rdata <= {3'd0, found, 2'd0, drift};
                ADDR_COUNT:        rdata <= {count_other, count_chosen};
                ADDR_N_TAKEN_INT:  rdata <= {2'd0, pump_code, taken_int_q};
                ADDR_N_TAKEN_FRAC: rdata <= frac;
                default:           rdata <= '0;
            endcase
        end
    end

endmodule
