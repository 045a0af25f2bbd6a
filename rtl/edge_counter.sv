`timescale 1ns / 1ps

module edge_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk_div,
    input  logic             refclk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    // divider edges in gray code
    logic [WIDTH-1:0] binary, gray;
    logic [WIDTH-1:0] binary_next;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // crossing to refclk
    // Only one bit of the gray register moves on each divider edge, so a
    // sample taken mid-change reads either the old or the new count.
    logic [WIDTH-1:0] gray_seen;

    synchroniser #(.WIDTH(WIDTH)) crossing (
        .clock(refclk),
        .rst_n(rst_n),
        .in   (gray),
        .out  (gray_seen)
    );

    // gray to binary
    for (genvar i = 0; i < WIDTH; i++) begin : convert
        assign count[i] = ^(gray_seen >> i);
    end

endmodule
