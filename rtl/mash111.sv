`timescale 1ns / 1ps

module mash111 (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        load_request,
    input  logic [4:0]  nint,
    input  logic [23:0] nfrac,
    output logic        load_acknowledge,
    input  logic        run,
    input  logic        dither_en,
    output logic [3:0]  p
);

    localparam logic [4:0] RESET_NINT = 5'd24;

    // refclk domain inputs
    logic request_seen, run_seen, dither_seen;

    synchroniser #(.WIDTH(3)) inputs (
        .clock(clk_div),
        .rst_n(rst_n),
        .in   ({load_request, run, dither_en}),
        .out  ({request_seen, run_seen, dither_seen})
    );

    // channel load
    // Both parts are taken on the edge where the acknowledge rises. The
    // request side must hold nint and nfrac until it sees the acknowledge,
    // and must wait for the acknowledge to fall before the next request.
    logic [4:0]  channel_nint;
    logic [23:0] channel_nfrac;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            load_acknowledge <= 1'b0;
            channel_nint     <= RESET_NINT;
            channel_nfrac    <= '0;
        end else begin
            load_acknowledge <= request_seen;
            if (request_seen && !load_acknowledge) begin
                channel_nint  <= nint;
                channel_nfrac <= nfrac;
            end
        end
    end

    // dither source
    // x^17 + x^14 + 1 in XNOR form, so the lock-up state is all ones and a
    // register that starts at zero without a reset edge still runs.
    logic [16:0] lfsr;
    logic        dither;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            lfsr <= '0;
        else
            lfsr <= {lfsr[15:0], ~(lfsr[16] ^ lfsr[13])};
    end

    assign dither = dither_seen & lfsr[16];

    // three accumulators
    // Each accumulator is split into 12-bit halves with a registered carry
    // between them, to keep every path to one 12-bit adder at 6.5 ns. The
    // upper halves run a cycle behind, so the upper half of the fraction and
    // the upper run enable are delayed by one cycle to match.
    localparam int HALF = 12;

    logic [HALF-1:0] lower1, lower2, lower3;
    logic [HALF-1:0] upper1, upper2, upper3;
    logic [HALF-1:0] nfrac_upper;
    logic            inner1, inner2, inner3;
    logic            carry1, carry2, carry3;
    logic            run_upper;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            nfrac_upper <= '0;
            run_upper   <= 1'b0;
        end else begin
            nfrac_upper <= channel_nfrac[23:HALF];
            run_upper   <= run_seen;
        end
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            {inner1, lower1} <= '0;
            {inner2, lower2} <= '0;
            {inner3, lower3} <= '0;
        end else if (!run_seen) begin
            {inner1, lower1} <= '0;
            {inner2, lower2} <= '0;
            {inner3, lower3} <= '0;
        end else begin
            {inner1, lower1} <= lower1 + channel_nfrac[HALF-1:0] + dither;
            {inner2, lower2} <= lower2 + lower1;
            {inner3, lower3} <= lower3 + lower2;
        end
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            {carry1, upper1} <= '0;
            {carry2, upper2} <= '0;
            {carry3, upper3} <= '0;
        end else if (!run_upper) begin
            {carry1, upper1} <= '0;
            {carry2, upper2} <= '0;
            {carry3, upper3} <= '0;
        end else begin
            {carry1, upper1} <= upper1 + nfrac_upper + inner1;
            {carry2, upper2} <= upper2 + upper1 + inner2;
            {carry3, upper3} <= upper3 + upper2 + inner3;
        end
    end

    // error cancellation
    // y = z^-2 c1 + z^-1 (1 - z^-1) c2 + (1 - z^-1)^2 c3, from -3 to +4
    logic [1:0] carry1_delay, carry2_delay, carry3_delay;
    logic signed [3:0] offset;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            carry1_delay <= '0;
            carry2_delay <= '0;
            carry3_delay <= '0;
        end else begin
            carry1_delay <= {carry1_delay[0], carry1};
            carry2_delay <= {carry2_delay[0], carry2};
            carry3_delay <= {carry3_delay[0], carry3};
        end
    end

    assign offset = $signed({3'b000, carry1_delay[1]})
                  + $signed({3'b000, carry2_delay[0]}) - $signed({3'b000, carry2_delay[1]})
                  + $signed({3'b000, carry3}) - $signed({2'b00, carry3_delay[0], 1'b0})
                  + $signed({3'b000, carry3_delay[1]});

    // integer part
    // nint is delayed by the four cycles that the fraction takes through the
    // accumulators, so a load across an integer boundary changes the ratio
    // by the step in the channel and never by a whole ratio.
    logic [4:0] nint_delay [4];

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            nint_delay[0] <= RESET_NINT;
            nint_delay[1] <= RESET_NINT;
            nint_delay[2] <= RESET_NINT;
            nint_delay[3] <= RESET_NINT;
        end else begin
            nint_delay[0] <= channel_nint;
            nint_delay[1] <= nint_delay[0];
            nint_delay[2] <= nint_delay[1];
            nint_delay[3] <= nint_delay[2];
        end
    end

    // divider program
    // p comes straight from a flop, so it settles one clock-to-output delay
    // after clk_div, well ahead of the divider's first read.
    logic [4:0] ratio_offset;

    assign ratio_offset = nint_delay[3] + {offset[3], offset} - 5'd16;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            p <= 4'(RESET_NINT - 5'd16);
        else
            p <= ratio_offset[3:0];
    end

endmodule
