`timescale 1ns / 1ps

module lock_detect (
    input  logic       refclk,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [7:0] lock_cycles,
    input  logic [3:0] drop_misses,
    output logic       lock,
    output logic       lost
);

    // toggled copy of the divided clock
    logic toggle;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n)
            toggle <= 1'b0;
        else
            toggle <= ~toggle;
    end

    // sample half a reference period from the edge
    // In lock the divider edge sits near the rising edge of refclk, so the
    // falling edge samples the toggle far from its transition. Out of lock
    // the sample can go metastable, and it gets a second flop before use.
    logic sampled;

    always_ff @(negedge refclk or negedge rst_n) begin
        if (!rst_n)
            sampled <= 1'b0;
        else
            sampled <= toggle;
    end

    logic settled, previous, alternate;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            settled   <= 1'b0;
            previous  <= 1'b0;
            alternate <= 1'b0;
        end else begin
            settled   <= sampled;
            previous  <= settled;
            alternate <= settled ^ previous;
        end
    end

    // run of good cycles and misses while locked
    logic [7:0] run;
    logic [3:0] misses;
    logic [1:0] warm;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            run    <= '0;
            misses <= '0;
            warm   <= '0;
            lock   <= 1'b0;
            lost   <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (!enable) begin
                run    <= '0;
                misses <= '0;
                warm   <= '0;
                lock   <= 1'b0;
            end else if (warm != 2'd3) begin
                // samples taken before the enable are still in the pipeline
                warm <= warm + 1'b1;
            end else if (alternate) begin
                if (!lock) begin
                    if (run + 1'b1 >= lock_cycles) begin
                        lock   <= 1'b1;
                        misses <= '0;
                    end else begin
                        run <= run + 1'b1;
                    end
                end
            end else begin
                run <= '0;
                if (lock) begin
                    if (misses + 1'b1 >= drop_misses) begin
                        lock <= 1'b0;
                        lost <= 1'b1;
                    end else begin
                        misses <= misses + 1'b1;
                    end
                end
            end
        end
    end

endmodule
