// Real-number model of the foyfront front end. The sequencer and the sub-ADC
// logic are the RTL of the chip; the comparators and both MDACs are modelled
// from the equations of the design, with parameters read at run time. With
// no parameter file every parameter takes its ideal value.
`timescale 1ns/1ps

module foyfront_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    input  real        refp,
    input  real        refn,
    input  real        vcm,
    output real        resp,
    output real        resn,
    output logic       be_sample,
    output logic [1:0] d1,
    output logic [1:0] d2,
    output logic [2:0] coarse
);

    // controls
    logic phi1, phi1e, phi2, a1t, a1b, a2, ar, b1t, b1b, b2, br;
    logic az2, rs2, lat1, lat2, pre, cha;
    logic c1_high, c1_low, c2_high, c2_low;
    logic sel1p, sel10, sel1n, sel2p, sel20, sel2n;
    logic above1_high, above1_low, above2_high, above2_low;

    // analog nets, differential
    real out1, held_a, held_b, level_a, level_b, bottom;

    sequencer seq (
        .clk, .rst_n, .c1_high, .c1_low, .c2_high, .c2_low,
        .phi1, .phi1e, .phi2, .a1t, .a1b, .a2, .ar, .b1t, .b1b, .b2, .br,
        .az2, .rs2, .lat1, .lat2, .be_sample, .pre, .cha, .d1, .d2, .coarse
    );

    // stage 1 decides at tick 7 and drives its DAC in phi2
    subadc_model #(.NAME("sub1"), .SEED_OFFSET(1)) sub1 (
        .lat(lat1), .inp(vinp), .inn(vinn), .refp, .refn,
        .above_high(above1_high), .above_low(above1_low)
    );

    subadc_logic stage1_logic (
        .clk, .rst_n, .lat(lat1), .phase(phi2),
        .above_high(above1_high), .above_low(above1_low),
        .high(c1_high), .low(c1_low), .sel_p(sel1p), .sel_0(sel10), .sel_n(sel1n)
    );

    // stage 2 decides at tick 11 on the stage-1 output and drives its DAC in the next phi1
    real zero;
    assign zero = 0.0;

    subadc_model #(.NAME("sub2"), .SEED_OFFSET(2)) sub2 (
        .lat(lat2), .inp(out1), .inn(zero), .refp, .refn,
        .above_high(above2_high), .above_low(above2_low)
    );

    subadc_logic stage2_logic (
        .clk, .rst_n, .lat(lat2), .phase(phi1),
        .above_high(above2_high), .above_low(above2_low),
        .high(c2_high), .low(c2_low), .sel_p(sel2p), .sel_0(sel20), .sel_n(sel2n)
    );

    mdac1_model mdac1 (
        .vinp, .vinn, .refp, .refn, .phi1, .phi1e, .phi2,
        .a1t, .a1b, .ar, .b1t, .b1b, .br,
        .selp(sel1p), .sel0(sel10), .seln(sel1n), .sel2p, .sel2n,
        .out1, .held_a, .held_b, .level_a, .level_b, .bottom
    );

    mdac2_model mdac2 (
        .refp, .refn, .vcm, .a2, .b2, .be_sample,
        .selp(sel2p), .sel0(sel20), .seln(sel2n),
        .held_a, .held_b, .level_a, .level_b, .bottom,
        .resp, .resn
    );

endmodule
