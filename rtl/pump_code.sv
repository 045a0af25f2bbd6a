`timescale 1ns / 1ps

module pump_code (
    input  logic               refclk,
    input  logic               rst_n,
    input  logic [9:0]         count,
    input  logic [4:0]         count_nint,
    input  logic [4:0]         nint,
    input  logic [23:0]        nfrac,
    input  logic [31:0]        table_word,
    output logic [3:0]         code,
    output logic signed [16:0] offset,
    output logic               ready
);

    // input registers
    logic [9:0]  count_held;
    logic [4:0]  count_nint_held;
    logic [4:0]  nint_held;
    logic [23:0] nfrac_held;
    logic [31:0] table_held;
    logic [2:0]  settle;
    logic        changed;

    assign changed = {count, count_nint, nint, nfrac, table_word}
                  != {count_held, count_nint_held, nint_held, nfrac_held, table_held};

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            count_held <= '0;
            count_nint_held <= '0;
            nint_held  <= '0;
            nfrac_held <= '0;
            table_held <= '0;
            settle     <= 3'd4;
        end else begin
            count_held <= count;
            count_nint_held <= count_nint;
            nint_held  <= nint;
            nfrac_held <= nfrac;
            table_held <= table_word;
            if (changed)
                settle <= 3'd4;
            else if (settle != 0)
                settle <= settle - 1'b1;
        end
    end

    assign ready = settle == 0 && !changed;

    // table fields
    logic        [3:0] base;
    logic signed [7:0] slope_offset, slope_band, curve;

    assign base         = table_held[3:0];
    assign slope_offset = table_held[11:4];
    assign slope_band   = table_held[19:12];
    assign curve        = table_held[27:20];

    // offset and band frequency
    // The band's measured frequency is the count times the ratio that it was
    // counted at, so a channel that has since moved to another integer still
    // gets the right offset. With both ratios equal, the offset is the rule's
    // (128 * (nint * 2^24 + nfrac) - count * nint * 2^24) >> 24, reduced
    // exactly, because the first term is a whole multiple of 2^24.
    logic        [14:0] measured;
    logic signed [16:0] band_frequency;

    assign measured = count_held * count_nint_held;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            offset         <= '0;
            band_frequency <= '0;
        end else begin
            offset         <= $signed({5'b0, nint_held, 7'b0}) + $signed({10'b0, nfrac_held[23:17]})
                            - $signed({2'b0, measured});
            band_frequency <= $signed({2'b0, measured}) - 17'sd3072;
        end
    end

    // products
    // The offset is held to +-255 for the square and the slope. Outside that
    // the code differs from the rule, but no such code is applied: a search
    // ends within half a band step and one count, or at an end band within the
    // end reach, and a committed channel beyond the centre limit (the end reach
    // on the outer side of an end band) is searched again.
    logic signed [8:0]  near;
    logic        [15:0] square;
    logic signed [17:0] offset_term;
    logic signed [24:0] band_term;

    assign near = offset > 17'sd255 ? 9'sd255 : offset < -17'sd255 ? -9'sd255 : offset[8:0];

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            square      <= '0;
            offset_term <= '0;
            band_term   <= '0;
        end else begin
            square      <= near * near;
            offset_term <= slope_offset * near;
            band_term   <= slope_band * band_frequency;
        end
    end

    logic signed [24:0] curve_term;
    logic signed [31:0] linear_term;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            curve_term  <= '0;
            linear_term <= '0;
        end else begin
            curve_term  <= curve * $signed({1'b0, square});
            linear_term <= (32'(offset_term) + 32'(band_term)) * 64;
        end
    end

    // round and clamp
    logic signed [32:0] total, rounded;

    assign total   = $signed({17'b0, base, 12'b0}) + 33'(linear_term) + 33'(curve_term);
    assign rounded = (total + 33'sd2048) >>> 12;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else if (rounded < 0)
            code <= 4'd0;
        else if (rounded > 15)
            code <= 4'd15;
        else
            code <= rounded[3:0];
    end

endmodule
