`timescale 1ns / 1ps

module band_search (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        override_en,
    input  logic [1:0]  override_band,
    input  logic [4:0]  nint,
    input  logic [23:0] nfrac,
    input  logic [7:0]  half_step,
    input  logic [7:0]  end_reach,
    input  logic [3:0]  trial_wait,
    input  logic [9:0]  edges,
    output logic [1:0]  band,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [9:0]  count,
    output logic [4:0]  count_nint
);

    localparam int SHORT_WINDOW = 32;
    localparam int LONG_WINDOW  = 128;

    typedef enum logic [2:0] {
        IDLE, SETTLE, MEASURE, EVALUATE, DECIDE
    } state_t;

    state_t      state;
    logic [7:0]  timer;
    logic [7:0]  wait_cycles;
    logic [9:0]  window_start;
    logic [9:0]  measured;
    logic        long_window;
    logic        trial;
    logic        recounted;

    // the window opens trial_wait cycles after the band is set, at least one
    assign wait_cycles = trial_wait == 0 ? 8'd0 : {4'b0, trial_wait} - 8'd1;

    // count over the window
    // The edge count wraps at 1024, and the difference of the two samples
    // is exact as long as fewer than 1024 edges fall in one window.
    logic [9:0] window_edges;

    assign window_edges = edges - window_start;

    // error against the channel
    // With the short count scaled by four, both windows read in units of
    // 125 MHz / 128: error = (128 - scaled) * nint + nfrac / 2^17, kept as
    // an integer part and the 17 fraction bits of nfrac.
    logic        [11:0] scaled;
    logic signed [18:0] error, error_next;
    logic        [16:0] error_fraction;
    logic signed [18:0] half, triple, quintuple;

    assign scaled = long_window ? {2'b00, measured} : {measured, 2'b00};
    assign error_next = (19'sd128 - $signed({7'b0, scaled})) * $signed({14'b0, nint})
                      + $signed({12'b0, nfrac[23:17]});
    assign error_fraction = nfrac[16:0];
    assign half      = $signed({11'b0, half_step});
    assign triple    = 3 * half;
    assign quintuple = 5 * half;

    logic above, below, above_trial;

    assign above       = error > half || (error == half && error_fraction != '0);
    assign below       = error < -half;
    assign above_trial = error > -half || (error == -half && error_fraction != '0);

    // end bands hold a target out to the reach
    logic signed [18:0] reach;
    logic               outward, within_reach;

    assign reach        = $signed({11'b0, end_reach});
    assign outward      = (above && band == 2'd3) || (below && band == 2'd0);
    assign within_reach = above ? !(error > reach || (error == reach && error_fraction != '0))
                                : !(error < -reach);

    // whole bands toward the target
    logic [1:0] moves;
    logic [2:0] band_up, band_down;

    always_comb begin
        if (above)
            moves = (error >= quintuple) ? 2'd3 : (error >= triple) ? 2'd2 : 2'd1;
        else
            moves = (-error > quintuple) ? 2'd3 : (-error > triple) ? 2'd2 : 2'd1;
    end

    assign band_up   = {1'b0, band} + {1'b0, moves};
    assign band_down = {1'b0, band} - {1'b0, moves};

    // first long count, kept for a target between two bands
    logic [1:0]         first_band;
    logic [9:0]         first_count;
    logic signed [18:0] first_error;
    logic               crossed, nearer_first;

    assign crossed      = (above && first_error < 0) || (below && first_error > 0);
    assign nearer_first = (first_error < 0 ? -first_error : first_error) < (error < 0 ? -error : error);

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            band           <= 2'd0;
            timer          <= '0;
            window_start   <= '0;
            measured       <= '0;
            long_window    <= 1'b0;
            trial          <= 1'b0;
            recounted      <= 1'b0;
            error          <= '0;
            done           <= 1'b0;
            fail           <= 1'b0;
            count          <= '0;
            count_nint     <= 5'd24;
            first_band     <= 2'd0;
            first_count    <= '0;
            first_error    <= '0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            case (state)
                IDLE: begin
                    if (start) begin
                        recounted <= 1'b0;
                        trial     <= 1'b0;
                        timer     <= wait_cycles;
                        state     <= SETTLE;
                        if (override_en) begin
                            band        <= override_band;
                            long_window <= 1'b1;
                        end else begin
                            band        <= 2'b10;
                            long_window <= 1'b0;
                        end
                    end
                end

                // band settles before the window opens
                SETTLE: begin
                    if (timer == 0) begin
                        window_start <= edges;
                        timer        <= long_window ? 8'(LONG_WINDOW - 1) : 8'(SHORT_WINDOW - 1);
                        state        <= MEASURE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                MEASURE: begin
                    if (timer == 0) begin
                        measured <= window_edges;
                        state    <= EVALUATE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // one cycle for the product, which does not fit the decision's cycle
                EVALUATE: begin
                    error <= error_next;
                    state <= DECIDE;
                end

                DECIDE: begin
                    timer <= wait_cycles;
                    state <= SETTLE;
                    if (long_window) begin
                        count      <= measured;
                        count_nint <= nint;
                    end
                    if (long_window && !recounted) begin
                        first_band  <= band;
                        first_count <= measured;
                        first_error <= error;
                    end
                    if (measured == '0) begin
                        // no divider edge in the window
                        fail  <= 1'b1;
                        state <= IDLE;
                    end else if (!long_window) begin
                        // two-step approximation on band[1:0]
                        if (!trial) begin
                            band  <= {above_trial, 1'b1};
                            trial <= 1'b1;
                        end else begin
                            band[0]     <= above_trial;
                            long_window <= 1'b1;
                        end
                    end else if (override_en || !(above || below)) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (outward && within_reach) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else if (recounted && crossed) begin
                        // The target lies between the two bands' measured
                        // frequencies, so inside both, and one count's step
                        // left it over half a band step from each. The
                        // nearer band is taken.
                        done  <= 1'b1;
                        state <= IDLE;
                        if (nearer_first) begin
                            band  <= first_band;
                            count <= first_count;
                        end
                    end else if (recounted) begin
                        fail  <= 1'b1;
                        state <= IDLE;
                    end else if ((above && !band_up[2]) || (below && !band_down[2])) begin
                        band      <= above ? band_up[1:0] : band_down[1:0];
                        recounted <= 1'b1;
                    end else begin
                        fail  <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy = state != IDLE;

endmodule
