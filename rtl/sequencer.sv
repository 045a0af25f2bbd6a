`timescale 1ns / 1ps

module sequencer (
    input  logic               refclk,
    input  logic               rst_n,
    input  logic               en,
    input  logic               cal_force,
    input  logic               relock_en,
    input  logic               fastlock_en,
    input  logic [7:0]         supply_wait,
    input  logic [9:0]         fastlock_time,
    input  logic [7:0]         centre_limit,
    input  logic [7:0]         end_reach,
    input  logic [1:0]         band,

    // channel load
    input  logic               load_pending,
    input  logic               loaded,
    input  logic               commit,
    output logic               load_allow,

    // band search
    input  logic               search_busy,
    input  logic               search_done,
    input  logic               search_fail,
    output logic               search_start,

    // pump code
    input  logic               code_ready,
    input  logic [3:0]         code,
    input  logic signed [16:0] offset,

    // lock detection
    input  logic               lost,
    output logic               lock_enable,

    // analog controls
    output logic               supply_en,
    output logic               oscillator_en,
    output logic               divider_en,
    output logic               detector_en,
    output logic               pre,
    output logic               fl,
    output logic               run,
    output logic [3:0]         icp,

    // status
    output logic               cal_done,
    output logic               cal_fail,
    output logic [3:0]         state
);

    typedef enum logic [3:0] {
        OFF      = 4'd0,
        SUPPLY   = 4'd1,
        START    = 4'd2,
        SEARCH   = 4'd3,
        CODE     = 4'd4,
        RESTART  = 4'd5,
        FASTLOCK = 4'd6,
        DETECT   = 4'd7,
        FAIL     = 4'd8,
        SLIPPED  = 4'd9
    } state_t;

    // a divider that has not acknowledged the channel within this many
    // reference cycles is taken as dead
    localparam logic [9:0] START_TIMEOUT = 10'd63;

    logic en_seen;

    synchroniser #(.WIDTH(1)) enable_crossing (
        .clock(refclk),
        .rst_n(rst_n),
        .in   (en),
        .out  (en_seen)
    );

    state_t     current;
    logic [9:0] timer;
    logic       recheck;
    logic       far;
    logic       running;

    // The outer side of an end band keeps a channel out to the search's reach,
    // so that a channel that the search keeps there is not searched again.
    logic [7:0] outer_limit, limit_up, limit_down;

    assign outer_limit = end_reach > centre_limit ? end_reach : centre_limit;
    assign limit_up    = band == 2'd3 ? outer_limit : centre_limit;
    assign limit_down  = band == 2'd0 ? outer_limit : centre_limit;

    assign far     = offset > $signed({9'b0, limit_up}) || offset < -$signed({9'b0, limit_down});
    assign running = current == FASTLOCK || current == DETECT || current == SLIPPED;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            current      <= OFF;
            timer        <= '0;
            recheck      <= 1'b0;
            search_start <= 1'b0;
            icp          <= 4'd8;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            if (timer != 0)
                timer <= timer - 1'b1;

            if (!en_seen) begin
                current <= OFF;
                recheck <= 1'b0;
            end else begin
                case (current)
                    OFF: begin
                        current <= SUPPLY;
                        timer   <= {2'b0, supply_wait};
                    end

                    // bandgap and regulator settle
                    SUPPLY: begin
                        if (timer == 0) begin
                            current <= START;
                            timer   <= START_TIMEOUT;
                        end
                    end

                    // preset, modulator held, channel loaded
                    START: begin
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                        recheck  <= 1'b0;
                        if (!load_pending && !search_busy) begin
                            current      <= SEARCH;
                            search_start <= 1'b1;
                        end else if (timer == 0) begin
                            current <= FAIL;
                        end
                    end

                    SEARCH: begin
                        if (search_fail)
                            current <= FAIL;
                        else if (search_done)
                            current <= CODE;
                    end

                    // a channel committed during the search is searched again
                    CODE: begin
                        if (load_pending) begin
                            current <= START;
                            timer   <= START_TIMEOUT;
                        end else if (code_ready) begin
                            icp      <= code;
                            cal_done <= 1'b1;
                            current  <= RESTART;
                        end
                    end

                    // divider held for one cycle, released with the preset
                    RESTART: begin
                        current <= FASTLOCK;
                        timer   <= fastlock_time;
                    end

                    FASTLOCK: begin
                        if (timer == 0)
                            current <= DETECT;
                    end

                    DETECT: begin
                        if (lost && relock_en) begin
                            current <= START;
                            timer   <= START_TIMEOUT;
                        end else if (lost) begin
                            current <= SLIPPED;
                        end
                    end

                    FAIL: begin
                        cal_fail <= 1'b1;
                        if (commit) begin
                            current <= START;
                            timer   <= START_TIMEOUT;
                        end
                    end

                    default: ;
                endcase

                // new channel while the loop runs
                if (running && loaded)
                    recheck <= 1'b1;
                if (running && recheck && code_ready && !loaded) begin
                    recheck <= 1'b0;
                    if (far) begin
                        current <= START;
                        timer   <= START_TIMEOUT;
                    end else begin
                        icp <= code;
                    end
                end

                if (cal_force && current != OFF && current != SUPPLY && current != SEARCH) begin
                    current <= START;
                    timer   <= START_TIMEOUT;
                end
            end
        end
    end

    // outputs by state
    always_comb begin
        supply_en     = current != OFF;
        oscillator_en = current != OFF && current != SUPPLY;
        detector_en   = oscillator_en;
        divider_en    = oscillator_en && current != RESTART;
        pre           = !running;
        run           = running;
        fl            = current == FASTLOCK && fastlock_en;
        lock_enable   = current == DETECT;
        load_allow    = current != SEARCH && current != CODE && current != RESTART;
    end

    assign state = current;

endmodule
