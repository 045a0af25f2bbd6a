`timescale 1ns / 1ps

module mash111_bench;

    logic        clk_div = 1'b0;
    logic        refclk = 1'b0;
    logic        rst_n = 1'b1;
    logic        clock_enable = 1'b1;
    logic        load_request = 1'b0;
    logic        run = 1'b0;
    logic        dither_en = 1'b0;
    logic [4:0]  nint = 5'd24;
    logic [23:0] nfrac = '0;
    logic        load_acknowledge;
    logic [3:0]  p;

    int unsigned cycles = 4096;
    int unsigned first_nint = 24;
    int unsigned first_nfrac = 0;
    int unsigned dither = 0;
    int unsigned stopped = 0;
    int unsigned step_at = 0;
    int unsigned step_nint = 24;
    int unsigned step_nfrac = 0;
    int unsigned count = 0;
    bit          checking = 1'b0;
    bit          printing = 1'b0;

    mash111 dut (
        .clk_div(clk_div),
        .rst_n(rst_n),
        .load_request(load_request),
        .nint(nint),
        .nfrac(nfrac),
        .load_acknowledge(load_acknowledge),
        .run(run),
        .dither_en(dither_en),
        .p(p)
    );

    // 153.8 MHz divider clock, stops low when disabled
    always begin
        #3.25;
        if (clock_enable || clk_div)
            clk_div = ~clk_div;
    end

    always #4 refclk = ~refclk;

    // unknown output check
    // Icarus 13 returns 1 from $isunknown on a concatenation of known values,
    // so a reduction compared with x is used instead.
    task automatic check_known();
        if (^{p, load_acknowledge} === 1'bx) begin
            $display("unknown output at %0t ps: p %b, load_acknowledge %b", $time, p, load_acknowledge);
            $fatal(1);
        end
    endtask

    always @(p or load_acknowledge)
        if (checking)
            check_known();

    // request side, as the register block drives it on refclk
    task automatic load_channel(input int unsigned new_nint, input int unsigned new_nfrac);
        @(posedge refclk);
        nint  <= new_nint[4:0];
        nfrac <= new_nfrac[23:0];
        @(posedge refclk);
        load_request <= 1'b1;
        do @(posedge refclk); while (!load_acknowledge);
        load_request <= 1'b0;
        do @(posedge refclk); while (load_acknowledge);
    endtask

    // one line a divider cycle
    always @(posedge clk_div) begin
        if (printing) begin
            #0.5;
            check_known();
            $display("%0d %0d %0d %0d", count, p, load_acknowledge, dut.run_seen);
            count++;
            if (count == step_at)
                fork
                    load_channel(step_nint, step_nfrac);
                join_none
            if (count >= cycles)
                $finish;
        end
    end

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("nint=%d", first_nint));
        void'($value$plusargs("nfrac=%d", first_nfrac));
        void'($value$plusargs("dither=%d", dither));
        void'($value$plusargs("stopped=%d", stopped));
        void'($value$plusargs("step_at=%d", step_at));
        void'($value$plusargs("step_nint=%d", step_nint));
        void'($value$plusargs("step_nfrac=%d", step_nfrac));
        dither_en = dither[0];

        // reset between clock edges
        #2.1 rst_n = 1'b0;
        #0.1 checking = 1'b1;
        check_known();
        if (stopped != 0)
            clock_enable = 1'b0;
        #20.3 rst_n = 1'b1;
        printing = 1'b1;

        if (stopped != 0) begin
            // write while clk_div is stopped, then start it
            @(posedge refclk);
            nint  <= first_nint[4:0];
            nfrac <= first_nfrac[23:0];
            @(posedge refclk);
            load_request <= 1'b1;
            #200;
            if (load_acknowledge !== 1'b0 || p !== 4'd8) begin
                $display("load taken while clk_div stopped");
                $fatal(1);
            end
            clock_enable = 1'b1;
            do @(posedge refclk); while (!load_acknowledge);
            load_request <= 1'b0;
            do @(posedge refclk); while (load_acknowledge);
        end else begin
            load_channel(first_nint, first_nfrac);
        end

        @(posedge refclk);
        run <= 1'b1;
    end

endmodule
