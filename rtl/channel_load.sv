`timescale 1ns / 1ps

module channel_load (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        commit,
    input  logic [4:0]  channel_nint,
    input  logic [23:0] channel_nfrac,
    input  logic        allow,
    input  logic        load_acknowledge,
    output logic        load_request,
    output logic [4:0]  nint,
    output logic [23:0] nfrac,
    output logic        pending,
    output logic        loaded
);

    logic acknowledge_seen;

    synchroniser #(.WIDTH(1)) crossing (
        .clock(refclk),
        .rst_n(rst_n),
        .in   (load_acknowledge),
        .out  (acknowledge_seen)
    );

    // held level request
    // nint and nfrac stay put from the rise of the request until the
    // acknowledge has fallen again, because the modulator takes them on a
    // clk_div edge that this side cannot see. A commit in that time waits.
    // The reset channel is marked waiting, so every start loads once.
    logic waiting;

    typedef enum logic [1:0] {IDLE, REQUEST, RELEASE} phase_t;
    phase_t phase;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            waiting      <= 1'b1;
            load_request <= 1'b0;
            nint         <= 5'd24;
            nfrac        <= '0;
            loaded       <= 1'b0;
        end else begin
            loaded <= 1'b0;
            if (commit)
                waiting <= 1'b1;

            case (phase)
                IDLE: begin
                    if (waiting && allow && !commit && !acknowledge_seen) begin
                        nint         <= channel_nint;
                        nfrac        <= channel_nfrac;
                        load_request <= 1'b1;
                        waiting      <= 1'b0;
                        phase        <= REQUEST;
                    end
                end
                REQUEST: begin
                    if (acknowledge_seen) begin
                        load_request <= 1'b0;
                        loaded       <= 1'b1;
                        phase        <= RELEASE;
                    end
                end
                RELEASE: begin
                    if (!acknowledge_seen)
                        phase <= IDLE;
                end
                default: phase <= IDLE;
            endcase
        end
    end

    assign pending = waiting || phase != IDLE;

endmodule
