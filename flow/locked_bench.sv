`timescale 1ns / 1ps

module locked_bench;

    // channel 3010 MHz, N = 24.08
    localparam int          NINT  = 24;
    localparam int unsigned NFRAC = 1342177;
    localparam real         RATIO = NINT + NFRAC / 16777216.0;
    localparam real         REFERENCE_PERIOD = 8.0;
    localparam int          WINDOW_CYCLES = 250;

    logic        refclk = 1'b0, clk_div = 1'b0, rst_n = 1'b1, en = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [31:0] reg_wdata = '0;
    logic        reg_we = 1'b0;
    logic [31:0] reg_rdata;
    logic        supply_en, oscillator_en, divider_en, detector_en, fl, pre, lock;
    logic [1:0]  band;
    logic [3:0]  icp, p;
    logic        window = 1'b0;
    string       vcd_file;

    invar_spur_logic dut (.*);

    always #(REFERENCE_PERIOD / 2) refclk = ~refclk;

    // oscillator held at the channel, divider of ratio 16 + p
    // The divider restarts one division after the reference edge that raises
    // divider_en, as the analog divider does, so its edges follow refclk.
    real oscillator_period = REFERENCE_PERIOD / RATIO;
    real last_reference = 0.0;
    real next_edge;

    always @(posedge refclk) last_reference = $realtime;

    initial begin
        forever begin
            @(posedge divider_en);
            next_edge = last_reference;
            while (divider_en) begin
                if ($isunknown(p)) begin
                    $display("p unknown at %0.3f ns", $realtime);
                    $fatal(1);
                end
                next_edge = next_edge + (16 + p) * oscillator_period;
                #(next_edge - $realtime);
                if (!divider_en)
                    break;
                clk_div = 1'b1;
                #(((16 + p) - 7) * oscillator_period);
                clk_div = 1'b0;
            end
        end
    end

    task automatic write_register(input logic [3:0] address, input logic [31:0] data);
        @(negedge refclk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge refclk);
        reg_we    = 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file))
            vcd_file = "locked.vcd";
        // a falling edge, so that every flop resets
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        write_register(4'd1, NINT);
        write_register(4'd2, NFRAC);
        #40 en = 1'b1;

        // lock, then a settled start
        fork
            begin
                @(posedge lock);
                disable timeout;
            end
            begin : timeout
                #20000;
                $display("no lock within 20 us");
                $fatal(1);
            end
        join
        repeat (20) @(posedge refclk);

        // activity window
        $dumpfile(vcd_file);
        $dumpvars(1, locked_bench);
        $dumpvars(0, dut);
        for (int word = 0; word < 4; word++)
            $dumpvars(0, dut.modulator.nint_delay[word]);
        window = 1'b1;
        $display("window start %0.3f ns", $realtime);
        repeat (WINDOW_CYCLES) begin
            @(posedge refclk);
            if (!lock) begin
                $display("lock dropped at %0.3f ns", $realtime);
                $fatal(1);
            end
        end
        window = 1'b0;
        $display("window end %0.3f ns", $realtime);
        #1 $finish;
    end

endmodule
