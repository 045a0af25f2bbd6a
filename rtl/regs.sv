`timescale 1ns / 1ps

module regs (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,

    // control
    output logic        cal_force,
    output logic        band_override_en,
    output logic [1:0]  band_override,
    output logic        dither_en,
    output logic        relock_en,
    output logic        fastlock_en,

    // channel
    output logic [4:0]  channel_nint,
    output logic [23:0] channel_nfrac,
    output logic        commit,

    // settings
    output logic [31:0] icp_table,
    output logic [7:0]  lock_cycles,
    output logic [3:0]  drop_misses,
    output logic [7:0]  centre_limit,
    output logic [7:0]  end_reach,
    output logic [7:0]  supply_wait,
    output logic [3:0]  trial_wait,
    output logic [9:0]  fastlock_time,
    output logic [7:0]  half_step,

    // status
    input  logic        lock,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        load_pending,
    input  logic [1:0]  band,
    input  logic [3:0]  icp,
    input  logic [3:0]  state,
    input  logic [9:0]  count
);

    localparam logic [3:0] CTRL = 4'd0, NINT = 4'd1, NFRAC = 4'd2, ICP_TABLE = 4'd3,
                           LOCK_CFG = 4'd4, TIMING = 4'd5, STATUS = 4'd6, COUNT = 4'd7;

    // reset values
    // base 7, s_offset 1, s_band -1, s_curve 2, the model's fit to the first drawn bands
    localparam logic [31:0] ICP_TABLE_RESET = 32'h002F_F017;
    localparam logic [7:0]  LOCK_CYCLES_RESET   = 8'd60;
    localparam logic [3:0]  DROP_MISSES_RESET   = 4'd1;
    localparam logic [7:0]  CENTRE_LIMIT_RESET  = 8'd55;
    // The end bands reach 97 MHz (band 0 at ff_cold) and 100 MHz (band 3 at ss_hot)
    // beyond their centres on the outer side, so a channel 67 MHz (68 units) out still
    // sits 30 MHz inside. One long count (24 units) is added because the count reads
    // the band one count high or low by window phase.
    localparam logic [7:0]  END_REACH_RESET     = 8'd92;
    localparam logic [7:0]  SUPPLY_WAIT_RESET   = 8'd125;
    localparam logic [3:0]  TRIAL_WAIT_RESET    = 4'd4;
    localparam logic [9:0]  FASTLOCK_TIME_RESET = 10'd500;
    localparam logic [7:0]  HALF_STEP_RESET     = 8'd55;

    logic [4:0] nint;
    logic       err_range;
    logic       ssc_en;
    logic       legal;

    assign legal = reg_wdata[4:0] >= 5'd19 && reg_wdata[4:0] <= 5'd27 && reg_wdata[31:5] == '0;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            cal_force        <= 1'b0;
            band_override_en <= 1'b0;
            band_override    <= 2'd0;
            dither_en        <= 1'b1;
            relock_en        <= 1'b1;
            fastlock_en      <= 1'b1;
            ssc_en           <= 1'b0;
            nint             <= 5'd24;
            err_range        <= 1'b0;
            channel_nint     <= 5'd24;
            channel_nfrac    <= '0;
            commit           <= 1'b0;
            icp_table        <= ICP_TABLE_RESET;
            lock_cycles      <= LOCK_CYCLES_RESET;
            drop_misses      <= DROP_MISSES_RESET;
            centre_limit     <= CENTRE_LIMIT_RESET;
            end_reach        <= END_REACH_RESET;
            supply_wait      <= SUPPLY_WAIT_RESET;
            trial_wait       <= TRIAL_WAIT_RESET;
            fastlock_time    <= FASTLOCK_TIME_RESET;
            half_step        <= HALF_STEP_RESET;
        end else begin
            cal_force <= 1'b0;
            commit    <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        cal_force        <= reg_wdata[0];
                        band_override_en <= reg_wdata[1];
                        band_override    <= reg_wdata[3:2];
                        dither_en        <= reg_wdata[4];
                        relock_en        <= reg_wdata[5];
                        fastlock_en      <= reg_wdata[6];
                        ssc_en           <= reg_wdata[7];
                    end
                    NINT: begin
                        if (legal) begin
                            nint      <= reg_wdata[4:0];
                            err_range <= 1'b0;
                        end else begin
                            err_range <= 1'b1;
                        end
                    end
                    // a write of the fraction commits both parts as one channel
                    NFRAC: begin
                        channel_nint  <= nint;
                        channel_nfrac <= reg_wdata[23:0];
                        commit        <= 1'b1;
                    end
                    ICP_TABLE: icp_table <= {4'b0, reg_wdata[27:0]};
                    LOCK_CFG: begin
                        lock_cycles  <= reg_wdata[7:0];
                        drop_misses  <= reg_wdata[11:8];
                        centre_limit <= reg_wdata[19:12];
                        end_reach    <= reg_wdata[27:20];
                    end
                    TIMING: begin
                        supply_wait   <= reg_wdata[7:0];
                        trial_wait    <= reg_wdata[11:8];
                        fastlock_time <= reg_wdata[21:12];
                        half_step     <= reg_wdata[29:22];
                    end
                    default: ;
                endcase
            end
        end
    end

    // read data, one cycle after the address
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CTRL:      reg_rdata <= {24'b0, ssc_en, fastlock_en, relock_en, dither_en,
                                         band_override, band_override_en, 1'b0};
                NINT:      reg_rdata <= {27'b0, nint};
                NFRAC:     reg_rdata <= {8'b0, channel_nfrac};
                ICP_TABLE: reg_rdata <= icp_table;
                LOCK_CFG:  reg_rdata <= {4'b0, end_reach, centre_limit, drop_misses, lock_cycles};
                TIMING:    reg_rdata <= {2'b0, half_step, fastlock_time, trial_wait, supply_wait};
                STATUS:    reg_rdata <= {17'b0, err_range, state, icp, band, load_pending,
                                         cal_fail, cal_done, lock};
                COUNT:     reg_rdata <= {22'b0, count};
                default:   reg_rdata <= '0;
            endcase
        end
    end

endmodule
