// ngspice d_cosim container for the sequencer: one input and one output vector,
// listed left to right in the order of the bridge nodes in circuits/foyfront.spice.

`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [0:5]  in_vec,
    output logic [0:24] out_vec
);

    sequencer core (
        .clk(in_vec[0]),
        .rst_n(in_vec[1]),
        .c1_high(in_vec[2]),
        .c1_low(in_vec[3]),
        .c2_high(in_vec[4]),
        .c2_low(in_vec[5]),
        .phi1(out_vec[0]),
        .phi1e(out_vec[1]),
        .phi2(out_vec[2]),
        .a1t(out_vec[3]),
        .a1b(out_vec[4]),
        .a2(out_vec[5]),
        .ar(out_vec[6]),
        .b1t(out_vec[7]),
        .b1b(out_vec[8]),
        .b2(out_vec[9]),
        .br(out_vec[10]),
        .az2(out_vec[11]),
        .rs2(out_vec[12]),
        .lat1(out_vec[13]),
        .lat2(out_vec[14]),
        .be_sample(out_vec[15]),
        .pre(out_vec[16]),
        .cha(out_vec[17]),
        .d1(out_vec[18:19]),
        .d2(out_vec[20:21]),
        .coarse(out_vec[22:24])
    );

endmodule
