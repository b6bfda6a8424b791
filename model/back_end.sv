// Ideal 8-bit back end: takes the residue at the fall of be_sample and makes
// the 10-bit code B + 128 (2 D1 + D2 + 3), clipped to 0..1023
`timescale 1ns/1ps

module back_end (
    input  logic       be_sample,
    input  real        resp,
    input  real        resn,
    input  real        refp,
    input  real        refn,
    input  logic [2:0] coarse,
    output real        residue,
    output integer     fine,
    output integer     code,
    output logic       taken
);

    initial begin
        taken = 1'b0;
        code = 0;
        fine = 0;
        residue = 0.0;
    end

    // The held charge is read a picosecond after the fall, as the top plates
    // leave the residue after the bottom plates leave vcm.
    logic tracking = 1'b0;

    always @(posedge be_sample) tracking = 1'b1;

    always @(negedge be_sample) if (tracking) begin
        real scaled;
        tracking = 1'b0;
        #0.001;
        residue = resp - resn;
        scaled = $floor((residue / (refp - refn) + 1.0) * 128.0);
        fine = scaled < 0.0 ? 0 : (scaled > 255.0 ? 255 : $rtoi(scaled));
        code = fine + 128 * coarse;
        if (code > 1023) code = 1023;
        taken = ~taken;
    end

endmodule
