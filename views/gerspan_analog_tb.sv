// Open-loop checks of the analog view: supplies, power-down, unknown controls, band table, preset and modulus.

`timescale 1ns / 1ps

module gerspan_analog_tb;

    logic       vdd33_on = 1'b0;
    wire        vdd33 = vdd33_on, vdd = 1'b1, vss = 1'b0;
    logic       ref_clk = 1'b0;
    logic [1:0] s = 2'd1;
    logic [3:0] icp = 4'd6;
    logic       pre_en = 1'b1;
    logic [2:0] pre = 3'd3;
    logic [2:0] band = 3'd4;
    logic       pd = 1'b1;
    wire        clk_outp, clk_outn, div, late;
    real        vtune;

    gerspan_analog macro (
        .vdd33(vdd33), .vdd(vdd), .vss(vss), .\ref (ref_clk), .s(s), .icp(icp), .pre_en(pre_en), .pre(pre),
        .band(band), .pd(pd), .clk_outp(clk_outp), .clk_outn(clk_outn), .div(div), .late(late), .vtune(vtune)
    );

    always #3.333 ref_clk = !ref_clk;

    integer checks = 0, failures = 0;

    task check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // mean periods in ns over a number of rising edges
    real first_edge;

    task clock_period(input integer edges, output real mean);
        @(posedge clk_outp);
        first_edge = $realtime;
        repeat (edges) @(posedge clk_outp);
        mean = ($realtime - first_edge) / edges;
    endtask

    task div_period(input integer edges, output real mean);
        @(posedge div);
        first_edge = $realtime;
        repeat (edges) @(posedge div);
        mean = ($realtime - first_edge) / edges;
    endtask

    real measured;

    initial begin
        // vdd33 missing
        #20;
        check(clk_outp === 1'bx && div === 1'bx && late === 1'bx, "outputs known without vdd33");

        // powered down
        vdd33_on = 1'b1;
        #20;
        check(clk_outp === 1'b1 && clk_outn === 1'b1 && div === 1'b0, "clock or div running in power-down");
        // with div stopped, UP never closes
        check(late === 1'b1, "late low with div stopped");

        // band 4 at tap 3 (1.2 V) is 3.84 GHz
        pd = 1'b0;
        clock_period(2000, measured);
        check(clk_outn === !clk_outp, "clk_outn not the complement of clk_outp");
        check(measured > 0.26040 && measured < 0.26043, $sformatf("band 4 period %f ns, 0.26042 expected", measured));
        check(vtune == 0.63 + 3 * 0.19, $sformatf("vtune %f at tap 3", vtune));

        // divider period of 24 + s oscillator cycles
        div_period(100, measured);
        check(measured > 25 * 0.26040 && measured < 25 * 0.26043, $sformatf("div period %f ns at s = 1", measured));
        s = 2'd3;
        div_period(4, measured);
        div_period(100, measured);
        check(measured > 27 * 0.26040 && measured < 27 * 0.26043, $sformatf("div period %f ns at s = 3", measured));

        // band 0 at tap 6 (1.77 V): 3.512 GHz + 0.57 V x 80 MHz/V
        band = 3'd0;
        pre = 3'd6;
        clock_period(10, measured);
        clock_period(2000, measured);
        check(measured > 1 / 3.55765 - 3e-5 && measured < 1 / 3.55765 + 3e-5,
              $sformatf("band 0 tap 6 period %f ns, %f expected", measured, 1 / 3.55765));

        // an unknown control stops the oscillator with unknown outputs
        band = 3'bx0x;
        #5;
        check(clk_outp === 1'bx && div === 1'bx, "outputs known with band unknown");
        band = 3'd4;
        #5;
        check(clk_outp !== 1'bx && div !== 1'bx, "outputs unknown after band is known again");

        $display("checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
