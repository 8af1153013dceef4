// Lock and loss-of-lock detection while the loop is closed.
//
// locked rises after a window of 256 reference cycles whose divider count lies within lock_tolerance of 256 and
// in which late never rose. Once locked, a window further off, or late_limit late cycles within a block of 64,
// drops locked with a loss pulse. While unlocked a timeout pulse follows every timeout_windows windows.

`timescale 1ns / 1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [3:0] edges,
    input  logic       late,
    input  logic [3:0] lock_tolerance,
    input  logic [3:0] late_limit,
    input  logic [3:0] timeout_windows,
    output logic       locked,
    output logic       loss,
    output logic       timeout,
    output logic [9:0] last_count
);

    localparam logic [9:0] TARGET = 10'd256;

    logic [7:0] window_cycle;
    logic [9:0] count;
    logic       late_seen;
    logic [5:0] block_cycle;
    logic [4:0] late_cycles;
    logic [3:0] windows_waited;

    // window result
    logic [9:0] window_count, window_error;
    logic       window_end, window_good;

    assign window_count = count + {6'd0, edges};
    assign window_error = (window_count > TARGET) ? window_count - TARGET : TARGET - window_count;
    assign window_end   = (window_cycle == 8'd255);
    assign window_good  = (window_error <= {6'd0, lock_tolerance});

    // late cycles in this block, this one included
    logic [4:0] late_total;
    assign late_total = late_cycles + {4'd0, late};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_cycle   <= '0;
            count          <= '0;
            late_seen      <= 1'b0;
            block_cycle    <= '0;
            late_cycles    <= '0;
            windows_waited <= '0;
            locked         <= 1'b0;
            loss           <= 1'b0;
            timeout        <= 1'b0;
            last_count     <= '0;
        end else if (!run) begin
            window_cycle   <= '0;
            count          <= '0;
            late_seen      <= 1'b0;
            block_cycle    <= '0;
            late_cycles    <= '0;
            windows_waited <= '0;
            locked         <= 1'b0;
            loss           <= 1'b0;
            timeout        <= 1'b0;
        end else begin
            loss    <= 1'b0;
            timeout <= 1'b0;

            // window count
            window_cycle <= window_cycle + 8'd1;
            if (window_end) begin
                count      <= '0;
                late_seen  <= 1'b0;
                last_count <= window_count;
            end else begin
                count     <= window_count;
                late_seen <= late_seen || late;
            end

            // late cycles in blocks of 64
            block_cycle <= block_cycle + 6'd1;
            late_cycles <= (block_cycle == 6'd63) ? 5'd0 : late_total;

            // lock decisions
            if (locked) begin
                if ((window_end && !window_good) || (late_total >= {1'b0, late_limit} && late_limit != 4'd0)) begin
                    locked      <= 1'b0;
                    loss        <= 1'b1;
                    late_cycles <= '0;
                end
            end else if (window_end) begin
                if (window_good && !late_seen && !late) begin
                    locked         <= 1'b1;
                    windows_waited <= '0;
                end else if (windows_waited + 4'd1 >= timeout_windows) begin
                    timeout        <= 1'b1;
                    windows_waited <= '0;
                end else begin
                    windows_waited <= windows_waited + 4'd1;
                end
            end
        end
    end

endmodule
