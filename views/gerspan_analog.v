// Behavioural view of the Gerspan analog macro (circuits/pll.sp) for simulation beside the control logic.
//
// It models the band table with one tuning gain, the tri-state PFD with the bleed's locked offset and its late
// flag, the pump with its code and preset taps, the filter's R1, C1 and C2 solved exactly between events, the
// oscillator and the 24 + s divider. It has no noise, no bias or oscillator start-up, no PFD reset delay, no R3
// pole, no change of Kvco along vtune, no divider delay and no analog output levels. pre_en also bypasses the
// filter of the oscillator's varactor-bias ladder, which leaves no frequency step when it falls, so the view
// holds the band table through it. The real port needs SystemVerilog (Icarus -g2012), and the view is not
// synthesisable.

`timescale 1ns / 1ps

module gerspan_analog #(
    // band table at VTUNE_CENTRE, default as the model's planned parameters (band 4 at 3.84 GHz)
    parameter real BAND0_HZ       = 3.512e9,
    parameter real BAND1_HZ       = 3.594e9,
    parameter real BAND2_HZ       = 3.676e9,
    parameter real BAND3_HZ       = 3.758e9,
    parameter real BAND4_HZ       = 3.840e9,
    parameter real BAND5_HZ       = 3.922e9,
    parameter real BAND6_HZ       = 4.004e9,
    parameter real BAND7_HZ       = 4.086e9,
    parameter real VTUNE_CENTRE   = 1.2,
    parameter real KVCO_HZ_PER_V  = 80e6,

    // pump and preset
    parameter real ICP0_A         = 100e-6,
    parameter real ICP_STEP_A     = 25e-6,
    // The view's pump has no UP widening, so its bleed is the one that gives the circuit's locked offset:
    // the pump's 10% bleed less its UP widening leaves 534 ps at tt, 0.080 of a reference period.
    parameter real BLEED_FRACTION = 0.08,
    parameter real TAP0_V         = 0.63,
    parameter real TAP_STEP_V     = 0.19,

    // filter
    parameter real R1_OHM         = 10e3,
    parameter real C1_F           = 150e-12,
    // C2 with C3 and 1 pF of varactor beside it, since R3's pole (about 270 MHz) is left out
    parameter real C2_F           = 6e-12,
    // the pump's output stops at its rails
    parameter real VTUNE_MIN      = 0.0,
    parameter real VTUNE_MAX      = 3.3,

    // PFD
    parameter real F_REF_HZ       = 150e6,
    parameter real LATE_UP_S      = 0.6e-9,
    parameter real LATE_DN_S      = 0.6e-9,

    // VCO cycles that div stays high, one prescaler cycle
    parameter integer DIV_HIGH    = 8
) (
    inout  wire       vdd33,
    inout  wire       vdd,
    inout  wire       vss,
    // ref is a SystemVerilog keyword, hence the escaped name
    input  wire       \ref ,
    input  wire [1:0] s,
    input  wire [3:0] icp,
    input  wire       pre_en,
    input  wire [2:0] pre,
    input  wire [2:0] band,
    input  wire       pd,
    output wire       clk_outp,
    output wire       clk_outn,
    output wire       div,
    output wire       late,
    output real       vtune
);

    // power and controls
    wire supplied = (vdd33 === 1'b1) && (vdd === 1'b1) && (vss === 1'b0);
    wire controls_known = (^{s, icp, pre_en, pre, band, pd} !== 1'bx);
    wire running = supplied && controls_known && (pd === 1'b0);

    // Both outputs of the CML buffer float up to vdd33 when its tail current is off.
    reg clock_state = 1'b0;
    reg div_state = 1'b0;
    reg late_state = 1'b0;
    assign clk_outp = !(supplied && controls_known) ? 1'bx : running ? clock_state : 1'b1;
    assign clk_outn = !(supplied && controls_known) ? 1'bx : running ? !clock_state : 1'b1;
    assign div = !(supplied && controls_known) ? 1'bx : running ? div_state : 1'b0;
    assign late = supplied ? late_state : 1'bx;

    // filter state, seconds and volts
    real v_out = TAP0_V + 3 * TAP_STEP_V;
    real v_c1 = TAP0_V + 3 * TAP_STEP_V;
    real settled_at = 0.0;
    real pump_current = 0.0;
    reg held = 1'b0;
    real held_tap = TAP0_V + 3 * TAP_STEP_V;

    // PFD state
    reg up_on = 1'b0;
    reg dn_on = 1'b0;
    real up_start = 0.0;
    real dn_start = 0.0;
    // last closed pulse as div minus ref edge, in seconds, for probing
    real phase_error = 0.0;
    reg late_up_seen = 1'b0;
    reg late_dn_seen = 1'b0;

    // divider state
    integer cycle = 0;
    integer modulus = 25;
    real edge_time = 0.0;

    initial vtune = v_out;

    function real band_hz(input [2:0] code);
        case (code)
            3'd0: band_hz = BAND0_HZ;
            3'd1: band_hz = BAND1_HZ;
            3'd2: band_hz = BAND2_HZ;
            3'd3: band_hz = BAND3_HZ;
            3'd4: band_hz = BAND4_HZ;
            3'd5: band_hz = BAND5_HZ;
            3'd6: band_hz = BAND6_HZ;
            default: band_hz = BAND7_HZ;
        endcase
    endfunction

    function real frequency(input [2:0] code, input real volts);
        frequency = band_hz(code) + KVCO_HZ_PER_V * (volts - VTUNE_CENTRE);
    endfunction

    // The locked PFD lags by the bleed's charge, and the late thresholds count from there.
    localparam real LOCKED_OFFSET_S = BLEED_FRACTION / F_REF_HZ;

    // Brings the filter up to now with the pump current and preset kept from the last call, then takes the
    // present controls for the next interval. PFD events call it before they switch the pump, and a control
    // change calls it just after, which is still right because the kept values are the old ones.
    task settle;
        real now, step, total, mean, difference, target, tau;
        begin
            now = $realtime * 1e-9;
            step = now - settled_at;
            if (step > 0.0) begin
                if (held) begin
                    v_out = held_tap;
                    v_c1 = held_tap + (v_c1 - held_tap) * $exp(-step / (R1_OHM * C1_F));
                end else begin
                    total = C1_F + C2_F;
                    tau = R1_OHM * C1_F * C2_F / total;
                    mean = (C2_F * v_out + C1_F * v_c1) / total + pump_current * step / total;
                    target = pump_current * R1_OHM * C1_F / total;
                    difference = target + (v_out - v_c1 - target) * $exp(-step / tau);
                    v_out = mean + difference * C1_F / total;
                    v_c1 = mean - difference * C2_F / total;
                    v_out = (v_out > VTUNE_MAX) ? VTUNE_MAX : (v_out < VTUNE_MIN) ? VTUNE_MIN : v_out;
                    v_c1 = (v_c1 > VTUNE_MAX) ? VTUNE_MAX : (v_c1 < VTUNE_MIN) ? VTUNE_MIN : v_c1;
                end
            end
            settled_at = now;

            held = (pre_en === 1'b1);
            held_tap = TAP0_V + TAP_STEP_V * pre;
            if (held || pd !== 1'b0 || !supplied)
                pump_current = 0.0;
            else
                pump_current = (ICP0_A + ICP_STEP_A * icp) * ((up_on ? 1.0 : 0.0) - (dn_on ? 1.0 : 0.0)
                                                              - BLEED_FRACTION);
            vtune = v_out;
        end
    endtask

    always @(pre_en, pre, icp, pd, supplied)
        settle;

    // PFD reference side
    always @(posedge \ref ) begin
        if (supplied) begin
            settle;
            if (dn_on) begin
                dn_on = 1'b0;
                phase_error = (dn_start - $realtime) * 1e-9;
                late_dn_seen = -phase_error > LATE_DN_S - LOCKED_OFFSET_S;
            end else if (!up_on) begin
                up_on = 1'b1;
                up_start = $realtime;
            end
            settle;
        end
    end

    // UP still on past the locked offset and the threshold
    always @(posedge \ref ) begin
        #((LOCKED_OFFSET_S + LATE_UP_S) * 1e9);
        if (up_on)
            late_up_seen = 1'b1;
    end

    // late flip-flop on the falling reference edge
    always @(negedge \ref ) begin
        late_state <= late_up_seen || late_dn_seen;
        late_up_seen = 1'b0;
        late_dn_seen = 1'b0;
    end

    // PFD divider side, called on each div rise
    task divider_edge;
        begin
            settle;
            if (up_on) begin
                up_on = 1'b0;
                phase_error = ($realtime - up_start) * 1e-9;
            end else if (!dn_on) begin
                dn_on = 1'b1;
                dn_start = $realtime;
            end
            settle;
        end
    endtask

    // Oscillator and divider. Each half period takes the frequency at its start, and the edges are placed on
    // an accumulated real time, so the 1 ps rounding of each delay never builds up.
    always begin
        wait (running);
        settle;
        clock_state = 1'b0;
        div_state = 1'b0;
        cycle = 0;
        modulus = 24 + s;
        edge_time = $realtime;
        while (running) begin
            settle;
            edge_time = edge_time + 0.5e9 / frequency(band, v_out);
            #(edge_time - $realtime);
            if (running) begin
                clock_state = !clock_state;
                if (clock_state) begin
                    cycle = cycle + 1;
                    if (cycle == DIV_HIGH)
                        div_state = 1'b0;
                    if (cycle == modulus) begin
                        cycle = 0;
                        modulus = 24 + s;
                        div_state = 1'b1;
                        divider_edge;
                    end
                end
            end
        end
    end

endmodule
