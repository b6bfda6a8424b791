// ngspice d_cosim container for the sequencer and the two sub-ADC logic
// blocks. The vectors are listed left to right, one after the other, in the
// order of the bridge nodes in circuits/foyfront.spice. Each vector is kept
// within 32 bits, because ngspice stops advancing time with a wider one.

`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [0:5]  in_vec,
    output logic [0:19] switch_vec,
    output logic [0:19] switchb_vec,
    output logic [0:10] other_vec
);

    logic clk, rst_n;
    logic phi1, phi1e, phi2, a1t, a1b, a2, ar, b1t, b1b, b2, br, az2, rs2, pre;
    logic lat1, lat2, be_sample, cha;
    logic [1:0] d1, d2;
    logic [2:0] coarse;
    logic c1_high, c1_low, c2_high, c2_low;
    logic sel1p, sel10, sel1n, sel2p, sel20, sel2n;

    assign clk = in_vec[0];
    assign rst_n = in_vec[1];

    sequencer core (
        .clk, .rst_n, .c1_high, .c1_low, .c2_high, .c2_low,
        .phi1, .phi1e, .phi2, .a1t, .a1b, .a2, .ar, .b1t, .b1b, .b2, .br,
        .az2, .rs2, .lat1, .lat2, .be_sample, .pre, .cha, .d1, .d2, .coarse
    );

    // stage 1 decides at tick 7 and drives its DAC in phi2
    subadc_logic stage1 (
        .clk, .rst_n, .lat(lat1), .phase(phi2),
        .above_high(in_vec[2]), .above_low(in_vec[3]),
        .high(c1_high), .low(c1_low), .sel_p(sel1p), .sel_0(sel10), .sel_n(sel1n)
    );

    // stage 2 decides at tick 11 and drives its DAC in the next phi1
    subadc_logic stage2 (
        .clk, .rst_n, .lat(lat2), .phase(phi1),
        .above_high(in_vec[4]), .above_low(in_vec[5]),
        .high(c2_high), .low(c2_low), .sel_p(sel2p), .sel_0(sel20), .sel_n(sel2n)
    );

    // Every switch control leaves in both polarities, and each polarity's
    // driver is one inverter on the other. The comparator clocks and the
    // back-end phase are used in one polarity and leave inverted.
    logic [0:19] controls;

    assign controls = {phi1, phi1e, phi2, a1t, a1b, a2, ar, b1t, b1b, b2, br, az2, rs2, pre,
                       sel1p, sel10, sel1n, sel2p, sel20, sel2n};

    assign switch_vec = controls;
    assign switchb_vec = ~controls;
    assign other_vec = {~lat1, ~lat2, ~be_sample, cha, d1, d2, coarse};

endmodule
