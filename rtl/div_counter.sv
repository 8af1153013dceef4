// Counts divider edges for the band search and the lock detector.
//
// A 4-bit Gray counter runs on div and is read at ref_clk through a two-flop synchroniser, so at most one bit
// changes between samples. Each reference cycle gives the number of div edges since the last sample. The div side
// reset is asserted with rst_n and released by div itself, because div does not run while the oscillator is off.

`timescale 1ns / 1ps

module div_counter (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div,
    output logic [3:0] edges
);

    // div-side reset release
    logic [1:0] div_reset_sync;
    logic       div_rst_n;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n)
            div_reset_sync <= 2'b00;
        else
            div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    assign div_rst_n = div_reset_sync[1];

    // Gray counter on div
    logic [3:0] div_binary, div_gray;

    always_ff @(posedge div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_binary + 4'd1;
            div_gray   <= (div_binary + 4'd1) ^ ((div_binary + 4'd1) >> 1);
        end
    end

    // synchroniser
    logic [3:0] gray_meta, gray_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
        end
    end

    // Gray to binary, edges since the last sample
    logic [3:0] sampled, sampled_last;

    assign sampled[3] = gray_sync[3];
    assign sampled[2] = sampled[3] ^ gray_sync[2];
    assign sampled[1] = sampled[2] ^ gray_sync[1];
    assign sampled[0] = sampled[1] ^ gray_sync[0];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            sampled_last <= '0;
        else
            sampled_last <= sampled;
    end

    assign edges = sampled - sampled_last;

endmodule
