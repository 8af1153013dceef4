// Control logic driving the analog macro's Verilog view, for the logic bench's macro case.

`timescale 1ns / 1ps

module macro_top (
    input  logic ref_clk,
    input  logic rst_n,
    output logic locked,
    output logic lol,
    output logic cal_fail,
    output logic lock_fail
);

    supply1 vdd33, vdd;
    supply0 vss;

    logic        div, late, pre_en, pd;
    logic [1:0]  s;
    logic [2:0]  band, tap;
    logic [3:0]  icp;
    logic [31:0] prdata;
    logic        pready, pslverr;
    wire         clk_outp, clk_outn;
    real         vtune;

    // registers keep their reset values, so the logic starts on its own at N = 25.6
    gerspan_logic control_logic (
        .ref_clk(ref_clk), .rst_n(rst_n),
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'd0), .pwdata(32'd0),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .div(div), .late(late), .s(s), .band(band), .pre_en(pre_en), .tap(tap), .icp(icp), .pd(pd),
        .locked(locked), .lol(lol), .cal_fail(cal_fail), .lock_fail(lock_fail)
    );

    gerspan_analog macro (
        .vdd33(vdd33), .vdd(vdd), .vss(vss), .\ref (ref_clk), .s(s), .icp(icp), .pre_en(pre_en), .pre(tap),
        .band(band), .pd(pd), .clk_outp(clk_outp), .clk_outn(clk_outn), .div(div), .late(late), .vtune(vtune)
    );

    // output clock edges and the time of the last one, read by the bench at both ends of a window
    int unsigned out_edges = 0;
    realtime out_last = 0.0;

    always @(posedge clk_outp) begin
        out_edges++;
        out_last = $realtime;
    end

endmodule
