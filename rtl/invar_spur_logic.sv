`timescale 1ns / 1ps

module invar_spur_logic (
    input  logic        refclk,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        en,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,
    output logic        supply_en,
    output logic        oscillator_en,
    output logic        divider_en,
    output logic        detector_en,
    output logic [1:0]  band,
    output logic [3:0]  icp,
    output logic        fl,
    output logic        pre,
    output logic [3:0]  p,
    output logic        lock
);

    // registers
    logic        cal_force, band_override_en, dither_en, relock_en, fastlock_en;
    logic [1:0]  band_override;
    logic [4:0]  channel_nint;
    logic [23:0] channel_nfrac;
    logic        commit;
    logic [31:0] icp_table;
    logic [7:0]  lock_cycles, centre_limit, end_reach, supply_wait, half_step;
    logic [3:0]  drop_misses, trial_wait, state;
    logic [9:0]  fastlock_time, count;
    logic [4:0]  count_nint;
    logic        cal_done, cal_fail, load_pending;

    regs registers (
        .refclk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .cal_force, .band_override_en, .band_override, .dither_en, .relock_en, .fastlock_en,
        .channel_nint, .channel_nfrac, .commit,
        .icp_table, .lock_cycles, .drop_misses, .centre_limit, .end_reach,
        .supply_wait, .trial_wait, .fastlock_time, .half_step,
        .lock, .cal_done, .cal_fail, .load_pending, .band, .icp, .state, .count
    );

    // channel load into the modulator
    logic        load_allow, load_request, load_acknowledge, loaded;
    logic [4:0]  nint;
    logic [23:0] nfrac;

    channel_load loader (
        .refclk, .rst_n, .commit, .channel_nint, .channel_nfrac,
        .allow(load_allow), .load_acknowledge, .load_request,
        .nint, .nfrac, .pending(load_pending), .loaded
    );

    logic run;

    mash111 modulator (
        .clk_div, .rst_n, .load_request, .nint, .nfrac, .load_acknowledge,
        .run, .dither_en, .p
    );

    // band search
    logic [9:0] edges;
    logic       search_start, search_busy, search_done, search_fail;

    edge_counter divider_edges (
        .clk_div, .refclk, .rst_n, .count(edges)
    );

    band_search search (
        .refclk, .rst_n, .start(search_start),
        .override_en(band_override_en), .override_band(band_override),
        .nint, .nfrac, .half_step, .end_reach, .trial_wait, .edges,
        .band, .busy(search_busy), .done(search_done), .fail(search_fail), .count, .count_nint
    );

    // pump code
    logic [3:0]         code;
    logic signed [16:0] offset;
    logic               code_ready;

    pump_code pump (
        .refclk, .rst_n, .count, .count_nint, .nint, .nfrac, .table_word(icp_table),
        .code, .offset, .ready(code_ready)
    );

    // lock detection
    logic lock_enable, lost;

    lock_detect detector (
        .refclk, .clk_div, .rst_n, .enable(lock_enable),
        .lock_cycles, .drop_misses, .lock, .lost
    );

    sequencer control (
        .refclk, .rst_n, .en, .cal_force, .relock_en, .fastlock_en,
        .supply_wait, .fastlock_time, .centre_limit, .end_reach, .band,
        .load_pending, .loaded, .commit, .load_allow,
        .search_busy, .search_done, .search_fail, .search_start,
        .code_ready, .code, .offset,
        .lost, .lock_enable,
        .supply_en, .oscillator_en, .divider_en, .detector_en,
        .pre, .fl, .run, .icp,
        .cal_done, .cal_fail, .state
    );

endmodule
