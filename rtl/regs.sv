// APB3 register block on ref_clk, with zero wait states.
//
// A write to CTRL, NDIV or SPREAD is refused, with pslverr and the sticky refused flag, when the highest N would
// exceed 26.0 or the lowest N would fall below 25.0, and then changes nothing else. The lowest N counts every
// spread setting that may still be applied: the new one, the programmed one while spread is on, and the running
// one until the profile is back at zero deviation.

`timescale 1ns / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // settings
    output logic        enable,
    output logic        spread_en,
    output logic        manual,
    output logic [2:0]  manual_band,
    output logic        restart,
    output logic [4:0]  n_int,
    output logic [23:0] n_frac,
    output logic [11:0] step,
    output logic [11:0] half_period,
    output logic [27:0] icp_table,
    output logic [3:0]  lock_tolerance,
    output logic [3:0]  late_limit,
    output logic [3:0]  timeout_windows,

    // status
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        loss,
    input  logic        cal_fail,
    input  logic        lock_fail,
    input  logic [2:0]  band,
    input  logic [2:0]  tap,
    input  logic [9:0]  last_count,
    input  logic        spread_running,
    input  logic [23:0] peak_active,
    input  logic [23:0] peak_programmed,
    output logic        lol
);

    localparam logic [7:0] ADDRESS_CTRL   = 8'h00;
    localparam logic [7:0] ADDRESS_NDIV   = 8'h04;
    localparam logic [7:0] ADDRESS_SPREAD = 8'h08;
    localparam logic [7:0] ADDRESS_ICP    = 8'h0C;
    localparam logic [7:0] ADDRESS_LOCK   = 8'h10;
    localparam logic [7:0] ADDRESS_STATUS = 8'h14;

    localparam logic [28:0] LOWEST_N  = 29'd25 << 24;
    localparam logic [28:0] HIGHEST_N = 29'd26 << 24;

    logic refused_flag;

    // access decode
    logic write_access, read_access, mapped;

    assign write_access = psel && penable && pwrite;
    assign read_access  = psel && penable && !pwrite;
    assign mapped       = (paddr == ADDRESS_CTRL) || (paddr == ADDRESS_NDIV) || (paddr == ADDRESS_SPREAD)
                          || (paddr == ADDRESS_ICP) || (paddr == ADDRESS_LOCK) || (paddr == ADDRESS_STATUS);

    // candidate settings after this write
    logic        next_spread_en;
    logic [28:0] next_n;
    logic [11:0] next_step, next_half;

    assign next_spread_en = (write_access && paddr == ADDRESS_CTRL) ? pwdata[1] : spread_en;
    assign next_n         = (write_access && paddr == ADDRESS_NDIV) ? pwdata[28:0] : {n_int, n_frac};
    assign next_step      = (write_access && paddr == ADDRESS_SPREAD) ? pwdata[11:0] : step;
    assign next_half      = (write_access && paddr == ADDRESS_SPREAD) ? pwdata[27:16] : half_period;

    // range check
    logic [23:0] peak_next, depth;
    logic [29:0] lowest_allowed;
    logic        checked, legal;

    assign peak_next = next_step * next_half;

    always_comb begin
        depth = '0;
        if (next_spread_en && peak_next > depth)
            depth = peak_next;
        if (spread_en && peak_programmed > depth)
            depth = peak_programmed;
        if (spread_running && peak_active > depth)
            depth = peak_active;
    end

    assign lowest_allowed = {1'b0, LOWEST_N} + {6'd0, depth};
    assign checked        = (paddr == ADDRESS_CTRL) || (paddr == ADDRESS_NDIV) || (paddr == ADDRESS_SPREAD);
    assign legal          = (next_n <= HIGHEST_N) && ({1'b0, next_n} >= lowest_allowed);

    logic refuse;
    assign refuse = write_access && checked && !legal;

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b1;
            spread_en       <= 1'b0;
            manual          <= 1'b0;
            manual_band     <= 3'd4;
            restart         <= 1'b0;
            n_int           <= 5'd25;
            n_frac          <= 24'h99999A;
            step            <= 12'd916;
            half_period     <= 12'd2344;
            icp_table       <= {7{4'd6}};
            lock_tolerance  <= 4'd1;
            late_limit      <= 4'd4;
            timeout_windows <= 4'd6;
        end else begin
            restart <= 1'b0;
            if (write_access && !refuse) begin
                case (paddr)
                    ADDRESS_CTRL: begin
                        enable      <= pwdata[0];
                        spread_en   <= pwdata[1];
                        manual      <= pwdata[2];
                        manual_band <= pwdata[6:4];
                        restart     <= pwdata[8];
                    end
                    ADDRESS_NDIV: begin
                        n_int  <= pwdata[28:24];
                        n_frac <= pwdata[23:0];
                    end
                    ADDRESS_SPREAD: begin
                        step        <= pwdata[11:0];
                        half_period <= pwdata[27:16];
                    end
                    ADDRESS_ICP:
                        icp_table <= pwdata[27:0];
                    ADDRESS_LOCK: begin
                        lock_tolerance  <= pwdata[3:0];
                        late_limit      <= pwdata[7:4];
                        timeout_windows <= pwdata[11:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    // sticky flags, cleared by writing 1
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lol          <= 1'b0;
            refused_flag <= 1'b0;
        end else begin
            if (write_access && paddr == ADDRESS_STATUS && pwdata[5])
                lol <= 1'b0;
            else if (loss)
                lol <= 1'b1;

            if (refuse)
                refused_flag <= 1'b1;
            else if (write_access && paddr == ADDRESS_STATUS && pwdata[15])
                refused_flag <= 1'b0;
        end
    end

    // read data
    logic [31:0] status_word;

    assign status_word = {6'd0, last_count, refused_flag, tap, 1'b0, band, lock_fail, cal_fail, lol, locked, state};

    always_comb begin
        prdata = '0;
        if (read_access) begin
            case (paddr)
                ADDRESS_CTRL:   prdata = {23'd0, 1'b0, 1'b0, manual_band, 1'b0, manual, spread_en, enable};
                ADDRESS_NDIV:   prdata = {3'd0, n_int, n_frac};
                ADDRESS_SPREAD: prdata = {4'd0, half_period, 4'd0, step};
                ADDRESS_ICP:    prdata = {4'd0, icp_table};
                ADDRESS_LOCK:   prdata = {20'd0, timeout_windows, late_limit, lock_tolerance};
                ADDRESS_STATUS: prdata = status_word;
                default:        prdata = '0;
            endcase
        end
    end

    assign pready  = 1'b1;
    assign pslverr = psel && penable && (refuse || !mapped);

endmodule
