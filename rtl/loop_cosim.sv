`timescale 1ns / 1ps

module loop_cosim (
    input  logic [3:0] control,
    output logic [4:0] status
);

    logic        clk_div, rst_n, load_request, run;
    logic        load_acknowledge, loaded;
    logic [3:0]  p;
    logic [4:0]  nint = 5'd24;
    logic [23:0] nfrac = '0;
    logic        dither_en = 1'b0;
    logic        preroll_clock = 1'b0;
    logic        modulator_clock;
    int unsigned preroll = 0;
    int unsigned argument;

    // d_cosim gives the first node of a vector its most significant bit, so
    // an instance lists [clk_div rst_n load_request run] and [p3 p2 p1 p0 load_acknowledge].
    assign {clk_div, rst_n, load_request, run} = control;
    assign status = {p, load_acknowledge};

    // channel from sim_args (+nint=, +nfrac=, +dither=, +preroll=)
    initial begin
        if ($value$plusargs("nint=%d", argument))
            nint = argument[4:0];
        if ($value$plusargs("nfrac=%d", argument))
            nfrac = argument[23:0];
        if ($value$plusargs("dither=%d", argument))
            dither_en = argument[0];
        if ($value$plusargs("preroll=%d", argument))
            preroll = argument;
    end

    // Pre-roll clocks the modulator with 20 ps pulses right after rst_n
    // rises, so that a loop bench that starts near lock finds the channel
    // loaded and the modulator running at the first clk_div edge. The bench
    // must hold load_request and run high, and clk_div still for the pulses.
    // The pulses are added by exclusive-or, because the transistor divider
    // leaves clk_div high at its operating point and an or would hide them.
    // clk_div counts as low until it is known, because a stand-in divider
    // sends no value before its first edge and x would swallow the pulses.
    always @(posedge rst_n)
        repeat (preroll) begin
            #0.01 preroll_clock = 1'b1;
            #0.01 preroll_clock = 1'b0;
        end

    // Run is passed on only after the channel has been acknowledged, as the
    // sequencer does, so a bench may raise load_request and run together.
    always_ff @(posedge modulator_clock or negedge rst_n) begin
        if (!rst_n)
            loaded <= 1'b0;
        else if (load_acknowledge)
            loaded <= 1'b1;
    end

    assign modulator_clock = (clk_div === 1'b1) ^ preroll_clock;

    mash111 modulator (
        .clk_div(modulator_clock),
        .rst_n(rst_n),
        .load_request(load_request),
        .nint(nint),
        .nfrac(nfrac),
        .load_acknowledge(load_acknowledge),
        .run(run & loaded),
        .dither_en(dither_en),
        .p(p)
    );

endmodule
