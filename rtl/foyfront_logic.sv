// Logic of foyfront with named ports, for the flow: the sequencer and the two
// sub-ADC logic blocks in their d_cosim container, so that the routed block
// and the whole-circuit benches share one netlist. Every switch control leaves
// in both polarities, and the comparator clocks and the back-end phase leave
// inverted, as the drivers take them.

`timescale 1ns/1ps

module foyfront_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       above1_high,
    input  logic       above1_low,
    input  logic       above2_high,
    input  logic       above2_low,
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
    output logic       pre,
    output logic       sel1p,
    output logic       sel10,
    output logic       sel1n,
    output logic       sel2p,
    output logic       sel20,
    output logic       sel2n,
    output logic       phi1b,
    output logic       phi1eb,
    output logic       phi2b,
    output logic       a1tb,
    output logic       a1bb,
    output logic       a2b,
    output logic       arb,
    output logic       b1tb,
    output logic       b1bb,
    output logic       b2b,
    output logic       brb,
    output logic       az2b,
    output logic       rs2b,
    output logic       preb,
    output logic       sel1pb,
    output logic       sel10b,
    output logic       sel1nb,
    output logic       sel2pb,
    output logic       sel20b,
    output logic       sel2nb,
    output logic       lat1b,
    output logic       lat2b,
    output logic       beb,
    output logic       cha,
    output logic [1:0] d1,
    output logic [1:0] d2,
    output logic [2:0] coarse
);

    sequencer_cosim vectors (
        .in_vec({clk, rst_n, above1_high, above1_low, above2_high, above2_low}),
        .switch_vec({phi1, phi1e, phi2, a1t, a1b, a2, ar, b1t, b1b, b2, br, az2, rs2, pre,
                     sel1p, sel10, sel1n, sel2p, sel20, sel2n}),
        .switchb_vec({phi1b, phi1eb, phi2b, a1tb, a1bb, a2b, arb, b1tb, b1bb, b2b, brb, az2b, rs2b, preb,
                      sel1pb, sel10b, sel1nb, sel2pb, sel20b, sel2nb}),
        .other_vec({lat1b, lat2b, beb, cha, d1, d2, coarse})
    );

endmodule
