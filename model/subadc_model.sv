// Two comparators of a 1.5-bit sub-ADC, thresholds at +-Vref/4 from the ladder
`timescale 1ns/1ps

module subadc_model #(
    parameter string NAME = "sub1",
    parameter integer SEED_OFFSET = 0
) (
    input  logic lat,
    input  real  inp,
    input  real  inn,
    input  real  refp,
    input  real  refn,
    output logic above_high,
    output logic above_low
);

    `include "parameters.svh"

    // offsets in volts, differential at the input
    real offset_high, offset_low, sigma;
    integer seed;

    initial begin
        offset_high = 1.0e-3 * model_parameter({NAME, "_high_offset_mv"}, 0.0);
        offset_low = 1.0e-3 * model_parameter({NAME, "_low_offset_mv"}, 0.0);
        sigma = 1.0e-3 * model_parameter("comparator_sigma_mv", 0.0);
        seed = model_seed(SEED_OFFSET);
        if (model_enabled("mismatch")) begin
            offset_high = offset_high + sigma * `STANDARD_NORMAL(seed);
            offset_low = offset_low + sigma * `STANDARD_NORMAL(seed);
        end
        above_high = 1'b0;
        above_low = 1'b0;
    end

    // decide on the rising clock, reset while it is low
    always @(posedge lat) begin
        above_high <= (inp - inn) > 0.25 * (refp - refn) + offset_high;
        above_low <= (inp - inn) > -0.25 * (refp - refn) + offset_low;
    end

    always @(negedge lat) begin
        above_high <= 1'b0;
        above_low <= 1'b0;
    end

endmodule
