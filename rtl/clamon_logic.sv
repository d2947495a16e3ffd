// CLAMON calibration and monitor logic
module clamon_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,
    input  logic [31:0] mon,
    input  logic        bus_sel,
    input  logic        bus_wr,
    input  logic [3:0]  bus_addr,
    input  logic [15:0] bus_wdata,
    output logic [15:0] bus_rdata,
    output logic        bias_en,
    output logic        pfd_en,
    output logic [1:0]  ctl_sel,
    output logic [3:0]  trim,
    output logic [4:0]  div_n,
    output logic [15:1] band_en,
    output logic [3:0]  mon_load,
    output logic        zero,
    output logic        locked,
    output logic        cal_fail
);

    logic [1:0]  reset_sync;
    logic        rst_sync_n;

    logic        enable;
    logic [4:0]  n;
    logic        restart;
    logic        selftest_start;
    logic        band_override;
    logic        trim_override;
    logic        load_override;
    logic [3:0]  load_value;
    logic [3:0]  band_value;
    logic [3:0]  trim_value;
    logic        bad_write;
    logic        lost_flag;

    logic [3:0]  state;
    logic        next_bias_en;
    logic        next_pfd_en;
    logic [1:0]  next_ctl_sel;
    logic        next_zero;
    logic        zero_store;
    logic        band_go;
    logic        trim_go;
    logic        lock_enable;
    logic        starting;
    logic        calibrating;
    logic        state_locked;
    logic        state_fail;
    logic        acquire_timeout;

    logic        count_clear;
    logic        count_start;
    logic        count_busy;
    logic        count_done;
    logic [7:0]  count;
    logic        band_count_start;
    logic        trim_count_start;
    logic        lock_count_start;

    logic [4:0]  raw;
    logic [4:0]  reading;
    logic [4:0]  zero_code;
    logic        reading_valid;
    logic [3:0]  zero_trail;
    logic        zero_words;

    logic [3:0]  search_band;
    logic        band_done;
    logic [1:0]  trim_preset;
    logic        trim_done;
    logic [3:0]  trim_result;
    logic [15:0] gain;
    logic        trim_clamped;
    logic        trim_bad;
    logic        out_of_reach;

    logic        lock_flag;
    logic        lost;
    logic        selftest_running;
    logic [3:0]  selftest_result;

    logic [3:0]  band;
    logic [3:0]  trim_code;
    logic [15:1] next_band_en;
    logic [3:0]  table_load;
    logic [15:0] status;

    // Release the reset on ref_clk
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    regs u_regs (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .bus_sel, .bus_wr, .bus_addr, .bus_wdata, .bus_rdata,
        .status, .band, .trim(trim_code), .count, .phase(reading), .zero_code, .gain,
        .selftest({selftest_running, selftest_result}), .lost,
        .enable, .n, .restart, .selftest_start, .band_override, .trim_override, .load_override,
        .load_value, .band_value, .trim_value, .bad_write, .lost_flag
    );

    ctrl u_ctrl (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .enable, .restart, .band_override, .trim_override, .band_done, .trim_done, .trim_preset,
        .trim_clamped, .trim_bad, .out_of_reach, .locked_now(lock_flag), .lost,
        .state, .bias_en(next_bias_en), .pfd_en(next_pfd_en), .ctl_sel(next_ctl_sel),
        .zero(next_zero), .zero_store, .band_go, .trim_go, .lock_enable, .starting, .count_clear,
        .calibrating,
        .locked(state_locked), .cal_fail(state_fail), .acquire_timeout
    );

    assign count_start = band_count_start | trim_count_start | lock_count_start;

    freq_count u_freq_count (
        .ref_clk, .rst_n(rst_sync_n), .div_clk,
        .clear(count_clear), .start(count_start), .busy(count_busy), .done(count_done), .count
    );

    mon_decode u_mon_decode (
        .clk(ref_clk), .rst_n(rst_sync_n), .mon, .zero_store,
        .raw, .reading, .zero_code, .valid(reading_valid)
    );

    band_search u_band_search (
        .clk(ref_clk), .rst_n(rst_sync_n), .go(band_go),
        .count_done, .count, .count_start(band_count_start), .band(search_band), .done(band_done)
    );

    gain_trim u_gain_trim (
        .clk(ref_clk), .rst_n(rst_sync_n), .clear(starting), .go(trim_go), .n, .band,
        .count_done, .count, .reading(raw), .reading_valid,
        .count_start(trim_count_start), .preset(trim_preset), .done(trim_done),
        .trim(trim_result), .gain, .clamped(trim_clamped), .bad(trim_bad), .out_of_reach
    );

    // Mark the readings that the zero mode makes, from the state through the pin, the arbiters and the
    // decoder's two registers
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            zero_trail <= '0;
        else
            zero_trail <= {zero_trail[2:0], zero};
    end

    assign zero_words = next_zero || zero || (zero_trail != '0);

    // Compare raw codes, which a new zero does not move
    lock_detect u_lock_detect (
        .clk(ref_clk), .rst_n(rst_sync_n), .enable(lock_enable),
        .count_done, .count, .reading(raw), .reading_valid, .hold(zero_words),
        .count_start(lock_count_start), .locked(lock_flag), .lost
    );

    selftest u_selftest (
        .clk(ref_clk), .rst_n(rst_sync_n), .start(selftest_start), .locked(state_locked),
        .count_start(lock_count_start), .count_done, .count, .reading(raw), .reading_valid,
        .running(selftest_running), .result(selftest_result)
    );

    // Apply the overrides
    assign band = band_override ? band_value : search_band;
    assign trim_code = trim_override ? trim_value : trim_result;

    band_decode u_band_decode (.band, .band_en(next_band_en));

    mon_load u_mon_load (.n, .band, .load(table_load));

    // Collect the status word
    assign status = {3'd0, state, lost_flag, acquire_timeout, trim_bad, trim_clamped, out_of_reach,
                     bad_write, calibrating, state_fail, state_locked};

    // Register every pin of the IP
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            bias_en <= 1'b0;
            pfd_en <= 1'b0;
            ctl_sel <= 2'b10;
            trim <= 4'd4;
            div_n <= 5'd20;
            band_en <= '1;
            mon_load <= '0;
            zero <= 1'b0;
            locked <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            bias_en <= next_bias_en;
            pfd_en <= next_pfd_en;
            ctl_sel <= next_ctl_sel;
            trim <= trim_code;
            div_n <= n;
            band_en <= next_band_en;
            mon_load <= load_override ? load_value : table_load;
            zero <= next_zero;
            locked <= state_locked;
            cal_fail <= state_fail;
        end
    end

    logic unused;
    assign unused = count_busy;

endmodule
