// hutil_bandtable: stored bands of 16 channels with the drift seen since, and the band-to-trim
// table.
`timescale 1ps / 1ps

module hutil_bandtable (
    input  logic        clk,
    input  logic        rst_n,

    // bus: TABLE_IDX selects entry and word, TABLE_DATA reads and writes it
    input  logic [3:0]  bus_entry,
    input  logic        bus_word,        // 0: valid, band, n_int; 1: frac
    input  logic        bus_write,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    input  logic        trim_write,
    input  logic [4:0]  trim_write_band,
    input  logic [2:0]  trim_write_code,
    input  logic [4:0]  trim_select,
    output logic [2:0]  trim_selected,

    // band to trim
    input  logic [4:0]  band_next,
    output logic [2:0]  trim_next,

    // the channel taken (N x 65536)
    input  logic [20:0] channel,
    output logic        hit,
    output logic [4:0]  hop_band,        // stored + drift, clamped
    input  logic        store,           // search result at channel
    input  logic [4:0]  found,

    // table calibration
    output logic [15:0] valid,
    input  logic [3:0]  scan_entry,
    output logic [20:0] scan_channel,
    input  logic        store_scan,      // found is the band of scan_entry
    input  logic        clear_drift,
    output logic [5:0]  drift
);

    // Icp = 80 uA x (5 + code) / 9, 4 nominal. Reset codes, one set for every corner (bands
    // 0-2 at 2, bands 3-31 at 1), put the linear loop's bandwidth nearest 6 MHz over each band's
    // window.
    localparam logic [95:0] TRIM_RESET = {{29{3'd1}}, {3{3'd2}}};

    logic [15:0] valid_q;
    logic [4:0]  n_int_q [16];
    logic [15:0] frac_q  [16];
    logic [4:0]  band_q  [16];
    logic [2:0]  trim_q  [32];
    logic [5:0]  drift_q;
    logic [3:0]  round_robin_q;

    function automatic logic [4:0] clamp_band(input logic signed [6:0] value);
        if (value < 0)       return 5'd0;
        else if (value > 31) return 5'd31;
        else                 return value[4:0];
    endfunction

    // lookup
    logic [15:0] match;
    logic [3:0]  hit_entry;
    logic [3:0]  free_entry;
    logic        any_free;

    always_comb begin
        for (int i = 0; i < 16; i++)
            match[i] = valid_q[i] && ({n_int_q[i], frac_q[i]} == channel);
        hit_entry = '0;
        for (int i = 15; i >= 0; i--)
            if (match[i]) hit_entry = 4'(i);
        free_entry = '0;
        any_free   = 1'b0;
        for (int i = 15; i >= 0; i--)
            if (!valid_q[i]) begin
                free_entry = 4'(i);
                any_free   = 1'b1;
            end
    end

    assign hit      = |match;
    assign hop_band = clamp_band($signed({2'b00, band_q[hit_entry]}) + $signed({drift_q[5], drift_q}));
    assign valid    = valid_q;
    assign drift    = drift_q;
    assign scan_channel  = {n_int_q[scan_entry], frac_q[scan_entry]};
    assign trim_next     = trim_q[band_next];
    assign trim_selected = trim_q[trim_select];
    assign bus_rdata = bus_word ? frac_q[bus_entry]
                                : {valid_q[bus_entry], 2'b00, band_q[bus_entry], 3'b000, n_int_q[bus_entry]};

    // Entries hold found - drift, so band in use = stored + drift and every entry stays referred
    // to the conditions of its calibration. Each entry's writes: the sequencer's after the bus's.
    logic [3:0] new_entry;
    logic [4:0] new_band;
    assign new_entry = any_free ? free_entry : round_robin_q;
    assign new_band  = clamp_band($signed({2'b00, found}) - $signed({drift_q[5], drift_q}));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_q <= '0;
            for (int i = 0; i < 16; i++) begin
                n_int_q[i] <= '0;
                frac_q[i]  <= '0;
                band_q[i]  <= '0;
            end
        end else begin
            for (int i = 0; i < 16; i++) begin
                if (bus_write && bus_entry == 4'(i)) begin
                    if (bus_word) frac_q[i] <= bus_wdata;
                    else begin
                        valid_q[i] <= bus_wdata[15];
                        band_q[i]  <= bus_wdata[12:8];
                        n_int_q[i] <= bus_wdata[4:0];
                    end
                end
                if (store && !hit && new_entry == 4'(i)) begin
                    valid_q[i] <= 1'b1;
                    n_int_q[i] <= channel[20:16];
                    frac_q[i]  <= channel[15:0];
                    band_q[i]  <= new_band;
                end
                if (store_scan && scan_entry == 4'(i)) band_q[i] <= found;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            drift_q       <= '0;
            round_robin_q <= '0;
        end else begin
            if (store && hit)
                drift_q <= 6'($signed({1'b0, found}) - $signed({1'b0, band_q[hit_entry]}));
            if (store && !hit && !any_free) round_robin_q <= round_robin_q + 4'd1;
            if (clear_drift) drift_q <= '0;
        end
    end

    // band-to-trim table
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int b = 0; b < 32; b++) trim_q[b] <= TRIM_RESET[3 * b +: 3];
        end else if (trim_write) begin
            trim_q[trim_write_band] <= trim_write_code;
        end
    end

endmodule
