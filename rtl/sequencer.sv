// foyfront conversion sequencer.
// A 16-tick counter on the rising edge of clk places every phase edge, and
// falling-edge registers place the half-tick edges (6.5, 7.5, 14.5 and 15.5),
// so each switch control leaves a register or the AND of a rising-edge and a
// falling-edge register. The digits of one sample are captured from the
// sub-ADC logic and handed out with that sample's residue.

`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       c1_high,
    input  logic       c1_low,
    input  logic       c2_high,
    input  logic       c2_low,
    output logic       phi1,
    output logic       phi1e,
    output logic       phi2,
    output logic       a1t,
    output logic       a1b,
    output logic       a2,
    output logic       ar,
    output logic       b1t,
    output logic       b1b,
    output logic       b2,
    output logic       br,
    output logic       az2,
    output logic       rs2,
    output logic       lat1,
    output logic       lat2,
    output logic       be_sample,
    output logic       pre,
    output logic       cha,
    output logic [1:0] d1,
    output logic [1:0] d2,
    output logic [2:0] coarse
);

    // reset release
    logic [1:0] rst_sync;
    logic       run;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign run = rst_sync[1];

    // tick counter
    // Reset parks the counter at 14, so bank A's reset switches drop at tick
    // 15, a whole tick before any bank or input switch closes, and bank B's
    // run on as the clamp of the first sampling phase.
    logic [3:0] tick;
    logic [3:0] next;

    assign next = tick + 4'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)   tick <= 4'd14;
        else if (run) tick <= next;

    // bank select, swapped at tick 15.5
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)                   cha <= 1'b1;
        else if (run && tick == 4'd15) cha <= ~cha;

    // rising-edge phases
    logic p1e_rise, be_rise, a1t_rise, b1t_rise, rs2_rise;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            // phi2 holds the Cs1 bottom plates on the DAC levels through reset
            phi1 <= 1'b0;  phi2 <= 1'b1;
            a1b <= 1'b0;   b1b <= 1'b0;
            a2 <= 1'b0;    b2 <= 1'b0;
            ar <= 1'b1;    br <= 1'b1;
            rs2_rise <= 1'b1;
            lat1 <= 1'b0;  lat2 <= 1'b0;
            pre <= 1'b1;
            p1e_rise <= 1'b1;
            be_rise <= 1'b0;
            a1t_rise <= 1'b0;
            b1t_rise <= 1'b0;
        end else if (run) begin
            phi1 <= next < 4'd7;
            phi2 <= next >= 4'd8 && next < 4'd15;

            // OTA1 goes back into unity feedback as soon as bank X has left
            // at tick 15, so it never runs open loop into the rails.
            p1e_rise <= next < 4'd7 || next == 4'd15;
            be_rise <= next < 4'd7;

            // bank X takes the sample, bank Y serves stage 2 and is then reset
            a1t_rise <= cha && next < 4'd15;
            a1b <= cha && next < 4'd15;
            b1t_rise <= !cha && next < 4'd15;
            b1b <= !cha && next < 4'd15;
            a2 <= !cha && next < 4'd7;
            b2 <= cha && next < 4'd7;

            // Bank Y's reset runs from tick 8 on into ticks 0 to 3, after the
            // bank has joined stage 1 as bank X. Through its stage-1 switches
            // it holds the summing node and out1 on vcm while Cs1 leaves its
            // DAC levels for the new input, so vcm and not OTA1 supplies that
            // charge, and OTA1 has 3.5 ticks to settle before phi1e falls.
            ar <= (!cha && next >= 4'd8) || (cha && next < 4'd3);
            br <= (cha && next >= 4'd8) || (!cha && next < 4'd3);

            // stage 2 idle: summing-node reset, falling at tick 15
            rs2_rise <= next >= 4'd7 && next < 4'd15;

            // comparators
            lat1 <= next >= 4'd7 && next < 4'd15;
            lat2 <= next >= 4'd11;
            pre <= 1'b0;
        end

    // The counter has just left 14 when cha is read above at the edge into
    // tick 15, and cha swaps at 15.5, so the next conversion sees the new bank.

    // falling-edge registers: cuts at 6.5 and 14.5, stage-2 idle from 7.5
    // OTA2 closes its autozero and its summing-node reset half a tick after
    // bank Y has left at tick 7, instead of idling open loop until tick 8.
    logic cut_65, cut_145, rs2_fall;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            cut_65 <= 1'b1;
            cut_145 <= 1'b1;
            az2 <= 1'b1;
            rs2_fall <= 1'b1;
        end else begin
            cut_65 <= !(run && tick == 4'd6);
            cut_145 <= !(run && tick == 4'd14);
            az2 <= !run || (tick >= 4'd7 && tick < 4'd14);
            rs2_fall <= !run || (tick >= 4'd7 && tick < 4'd15);
        end

    assign phi1e = p1e_rise & cut_65;
    assign be_sample = be_rise & cut_65;
    assign a1t = a1t_rise & cut_145;
    assign b1t = b1t_rise & cut_145;
    assign rs2 = rs2_rise & rs2_fall;

    // digit capture
    // D1 is read at tick 8, a tick after its comparators fire; D2 at tick 13,
    // two ticks after. Both belong to the sample whose residue the back end
    // holds at the next conversion's tick 6.5.
    function automatic logic [1:0] digit(input logic high, input logic low);
        digit = high ? 2'b11 : (low ? 2'b01 : 2'b00);
    endfunction

    function automatic logic signed [2:0] value(input logic [1:0] code);
        value = code == 2'b11 ? 3'sd1 : (code == 2'b01 ? 3'sd0 : -3'sd1);
    endfunction

    logic [1:0] d1_held, d2_held;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            d1_held <= 2'b01;
            d2_held <= 2'b01;
            d1 <= 2'b01;
            d2 <= 2'b01;
            coarse <= 3'd3;
        end else if (run) begin
            if (next == 4'd8) d1_held <= digit(c1_high, c1_low);
            if (next == 4'd13) d2_held <= digit(c2_high, c2_low);
            if (next == 4'd0) begin
                d1 <= d1_held;
                d2 <= d2_held;
                coarse <= 3'(2 * value(d1_held) + value(d2_held) + 3);
            end
        end

endmodule
