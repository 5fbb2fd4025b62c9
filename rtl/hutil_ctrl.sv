// hutil_ctrl: the synthesiser's logic.
`timescale 1ps / 1ps

module hutil_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        pfd_up,
    input  logic        pfd_dn,
    output logic [4:0]  band,
    output logic [4:0]  m,
    output logic [2:0]  icp_trim,
    output logic        hold,
    output logic        pre,
    output logic        fast,
    output logic        pfd_rst_n,
    output logic        mmd_rst_n,
    output logic        en,
    output logic        locked,
    output logic        cal_fail,
    output logic        irq,
    input  logic        icmp,
    output logic [5:0]  icp_cal,
    output logic        cal_en,
    output logic        cal_clk
);

    // The pump's code after reset, on icp_cal and in BAND_OVR.PUMP: the code the nominal die
    // calibrates to at tt, so that the pump runs its nominal current before a calibration and
    // under an override written without a code (the pump's current goes as 16 + code)
    localparam logic [5:0] PUMP_NOMINAL = 6'd12;

    // REF reset: asserted at once, released by two REF flops
    logic [1:0] ref_reset_q;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset_q <= 2'b00;
        else        ref_reset_q <= {ref_reset_q[0], 1'b1};
    end
    assign ref_rst_n = ref_reset_q[1];

    // registers
    logic        start_take, hop_take, stop, table_cal, rerun;
    logic [4:0]  n_int;
    logic [15:0] frac;
    logic        band_override;
    logic [4:0]  band_override_code;
    logic [9:0]  cal_tol;
    logic [7:0]  precharge_cold, precharge_hop, fast_length;
    logic [5:0]  close_wait;
    logic [3:0]  table_entry;
    logic        table_word, table_write;
    logic [15:0] table_rdata;
    logic        trim_write;
    logic [4:0]  trim_write_band, trim_select;
    logic [2:0]  trim_write_code, trim_selected;
    logic        pump_override;
    logic [5:0]  pump_override_code, pump_settle;

    // sequencer, search, table, lock
    logic        search_start, search_done, search_miss;
    logic [20:0] search_target;
    logic [4:0]  search_band;
    logic [7:0]  count_chosen, count_other;
    logic        table_hit;
    logic [4:0]  table_band;
    logic [15:0] table_valid;
    logic [20:0] scan_channel;
    logic [3:0]  scan_entry;
    logic        store, store_scan, clear_drift;
    logic [4:0]  found;
    logic [5:0]  drift;
    logic        lock_good, lock_lost, lock_enable;
    logic [4:0]  band_next;
    logic [2:0]  trim_next;
    logic        loop_mode;
    logic [20:0] loop_channel;
    logic        cal_done, search_fail;
    logic        search_next, pump_busy, pump_unit_trim, pump_fail, pump_event_fail;
    logic [3:0]  state;
    logic [1:0]  attempts;
    logic        event_lock, event_loss, event_fail, search_event_fail;
    logic [7:0]  fb_count;

    hutil_regs #(.RESET_PUMP_CODE(PUMP_NOMINAL)) u_regs (
        .clk                (ref_clk),
        .rst_n              (ref_rst_n),
        .addr               (reg_addr),
        .wdata              (reg_wdata),
        .we                 (reg_we),
        .rdata              (reg_rdata),
        .start_take         (start_take),
        .hop_take           (hop_take),
        .stop               (stop),
        .table_cal          (table_cal),
        .rerun              (rerun),
        .n_int              (n_int),
        .frac               (frac),
        .band_override      (band_override),
        .band_override_code (band_override_code),
        .cal_tol            (cal_tol),
        .precharge_cold     (precharge_cold),
        .precharge_hop      (precharge_hop),
        .close_wait         (close_wait),
        .fast_length        (fast_length),
        .pump_override      (pump_override),
        .pump_override_code (pump_override_code),
        .pump_settle        (pump_settle),
        .table_entry        (table_entry),
        .table_word         (table_word),
        .table_write        (table_write),
        .table_rdata        (table_rdata),
        .trim_write         (trim_write),
        .trim_write_band    (trim_write_band),
        .trim_write_code    (trim_write_code),
        .trim_select        (trim_select),
        .trim_selected      (trim_selected),
        .locked             (locked),
        .cal_done           (cal_done),
        .cal_fail           (cal_fail),
        .pump_fail          (pump_fail),
        .pump_code          (icp_cal),
        .band               (band),
        .state              (state),
        .attempts           (attempts),
        .drift              (drift),
        .found              (found),
        .count_chosen       (count_chosen),
        .count_other        (count_other),
        .event_lock         (event_lock),
        .event_loss         (event_loss),
        .event_fail         (event_fail),
        .irq                (irq)
    );

    hutil_seq u_seq (
        .clk                (ref_clk),
        .rst_n              (ref_rst_n),
        .start_take         (start_take),
        .hop_take           (hop_take),
        .stop               (stop),
        .table_cal          (table_cal),
        .rerun              (rerun),
        .channel            ({n_int, frac}),
        .band_override      (band_override),
        .band_override_code (band_override_code),
        .precharge_cold     (precharge_cold),
        .precharge_hop      (precharge_hop),
        .close_wait         (close_wait),
        .fast_length        (fast_length),
        .search_start       (search_start),
        .search_target      (search_target),
        .search_done        (search_done),
        .search_miss        (search_miss),
        .search_band        (search_band),
        .search_next        (search_next),
        .pump_busy          (pump_busy),
        .pump_unit_trim     (pump_unit_trim),
        .table_hit          (table_hit),
        .table_band         (table_band),
        .table_valid        (table_valid),
        .scan_channel       (scan_channel),
        .scan_entry         (scan_entry),
        .store              (store),
        .store_scan         (store_scan),
        .clear_drift        (clear_drift),
        .found              (found),
        .lock_good          (lock_good),
        .lock_lost          (lock_lost),
        .lock_enable        (lock_enable),
        .band_next          (band_next),
        .trim_next          (trim_next),
        .en                 (en),
        .hold               (hold),
        .pre                (pre),
        .fast               (fast),
        .pfd_rst_n          (pfd_rst_n),
        .mmd_rst_n          (mmd_rst_n),
        .band               (band),
        .icp_trim           (icp_trim),
        .loop_mode          (loop_mode),
        .loop_channel       (loop_channel),
        .locked             (locked),
        .cal_done           (cal_done),
        .cal_fail           (search_fail),
        .state              (state),
        .attempts           (attempts),
        .event_lock         (event_lock),
        .event_loss         (event_loss),
        .event_fail         (search_event_fail)
    );

    // the charge pump's magnitude code, found beside the band search
    hutil_cpcal #(.NOMINAL(PUMP_NOMINAL)) u_cpcal (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .start_take    (start_take),
        .search        (search_next),
        .settle        (pump_settle),
        .override      (pump_override),
        .override_code (pump_override_code),
        .icmp          (icmp),
        .icp_cal       (icp_cal),
        .cal_en        (cal_en),
        .cal_clk       (cal_clk),
        .running_next  (pump_unit_trim),
        .busy          (pump_busy),
        .fail          (pump_fail),
        .event_fail    (pump_event_fail)
    );

    // CAL_FAIL: a failed search or lock, or a pump code out of reach (the loop still closes on it)
    assign cal_fail   = search_fail | pump_fail;
    assign event_fail = search_event_fail | pump_event_fail;

    hutil_bandcal u_bandcal (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .start        (search_start),
        .target       (search_target),
        .tolerance    (cal_tol),
        .count        (fb_count),
        .band         (search_band),
        .done         (search_done),
        .miss         (search_miss),
        .count_chosen (count_chosen),
        .count_other  (count_other)
    );

    hutil_bandtable u_bandtable (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .bus_entry       (table_entry),
        .bus_word        (table_word),
        .bus_write       (table_write),
        .bus_wdata       (reg_wdata),
        .bus_rdata       (table_rdata),
        .trim_write      (trim_write),
        .trim_write_band (trim_write_band),
        .trim_write_code (trim_write_code),
        .trim_select     (trim_select),
        .trim_selected   (trim_selected),
        .band_next       (band_next),
        .trim_next       (trim_next),
        .channel         ({n_int, frac}),
        .hit             (table_hit),
        .hop_band        (table_band),
        .store           (store),
        .found           (search_band),
        .valid           (table_valid),
        .scan_entry      (scan_entry),
        .scan_channel    (scan_channel),
        .store_scan      (store_scan),
        .clear_drift     (clear_drift),
        .drift           (drift)
    );

    hutil_lockdet u_lockdet (
        .clk     (ref_clk),
        .rst_n   (ref_rst_n),
        .enable  (lock_enable),
        .count   (fb_count),
        .pfd_up  (pfd_up),
        .pfd_dn  (pfd_dn),
        .locked  (lock_good),
        .lost    (lock_lost)
    );

    // FB domain: reset by mmd_rst_n, which holds FB low
    hutil_edgecount u_edgecount (
        .fb_clk    (fb_clk),
        .fb_rst_n  (mmd_rst_n),
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .count     (fb_count)
    );

    hutil_modulus u_modulus (
        .fb_clk    (fb_clk),
        .rst_n     (mmd_rst_n),
        .loop_mode (loop_mode),
        .n_int     (loop_channel[20:16]),
        .frac      (loop_channel[15:0]),
        .m         (m)
    );

endmodule
