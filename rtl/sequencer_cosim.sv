// ngspice d_cosim container of foyfront_logic. The vectors are listed left to
// right, one after the other, in the order of the bridge nodes in
// circuits/foyfront.spice. Each vector is kept within 32 bits, because ngspice
// stops advancing time with a wider one.

`timescale 1ns/1ps

module sequencer_cosim (
    input  logic [0:5]  in_vec,
    output logic [0:19] switch_vec,
    output logic [0:19] switchb_vec,
    output logic [0:10] other_vec
);

    foyfront_logic logic_top (
        .clk(in_vec[0]), .rst_n(in_vec[1]),
        .above1_high(in_vec[2]), .above1_low(in_vec[3]),
        .above2_high(in_vec[4]), .above2_low(in_vec[5]),
        .phi1(switch_vec[0]), .phi1e(switch_vec[1]), .phi2(switch_vec[2]),
        .a1t(switch_vec[3]), .a1b(switch_vec[4]), .a2(switch_vec[5]), .ar(switch_vec[6]),
        .b1t(switch_vec[7]), .b1b(switch_vec[8]), .b2(switch_vec[9]), .br(switch_vec[10]),
        .az2(switch_vec[11]), .rs2(switch_vec[12]), .pre(switch_vec[13]),
        .sel1p(switch_vec[14]), .sel10(switch_vec[15]), .sel1n(switch_vec[16]),
        .sel2p(switch_vec[17]), .sel20(switch_vec[18]), .sel2n(switch_vec[19]),
        .phi1b(switchb_vec[0]), .phi1eb(switchb_vec[1]), .phi2b(switchb_vec[2]),
        .a1tb(switchb_vec[3]), .a1bb(switchb_vec[4]), .a2b(switchb_vec[5]), .arb(switchb_vec[6]),
        .b1tb(switchb_vec[7]), .b1bb(switchb_vec[8]), .b2b(switchb_vec[9]), .brb(switchb_vec[10]),
        .az2b(switchb_vec[11]), .rs2b(switchb_vec[12]), .preb(switchb_vec[13]),
        .sel1pb(switchb_vec[14]), .sel10b(switchb_vec[15]), .sel1nb(switchb_vec[16]),
        .sel2pb(switchb_vec[17]), .sel20b(switchb_vec[18]), .sel2nb(switchb_vec[19]),
        .lat1b(other_vec[0]), .lat2b(other_vec[1]), .beb(other_vec[2]), .cha(other_vec[3]),
        .d1(other_vec[4:5]), .d2(other_vec[6:7]), .coarse(other_vec[8:10])
    );

endmodule
