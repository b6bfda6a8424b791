// Stage 2: the bank that held the stage-1 residue unfolds, its f half across
// OTA2 and its d half on the DAC2 level, so Vres2 = (1 + Cd/Cf) Vres1 -
// (Cd/Cf) D2 Vref, with the ratios of the capacitors, the finite gain of
// OTA2, single-pole settling with a slew limit and a slow tail, the coupling
// from the stage-1 input network that works at the same time and the
// recovery of OTA2 from an output past its range in the conversion before.
// The output stops at its range and is read by the back end at the fall of
// be_sample.
`timescale 1ns/1ps

module mdac2_model (
    input  real  refp,
    input  real  refn,
    input  real  vcm,
    input  logic a2,
    input  logic b2,
    input  logic be_sample,
    input  logic selp,
    input  logic sel0,
    input  logic seln,
    input  real  held_a,
    input  real  held_b,
    input  real  level_a,
    input  real  level_b,
    input  real  bottom,
    output real  resp,
    output real  resn
);

    `include "parameters.svh"
    `include "settling.svh"
    `include "bank_units.svh"

    localparam integer A = 0;
    localparam integer B = 1;

    real gain, beta, tau, slew, tail, range, recovery_over;
    real storage_noise, amplify_noise;

    // each bank: Cd/Cf - 1, charge lost in the transfer, offset and couplings
    real ratio [2];
    real transfer [2];
    real offset [2];
    real coupling_input [2];
    real coupling_dac1 [2];

    real gain_factor;
    integer seed;
    logic noisy;

    initial begin
        real sigma, fp, dp, fn, dn;
        string names [2];

        gain = model_parameter("s2_gain", 1.0e12);
        beta = model_parameter("s2_beta", 0.5);
        tau = 1.0e-9 * model_parameter("s2_tau_ns", 0.0);
        slew = 1.0e6 * model_parameter("s2_slew_v_per_us", 0.0);
        tail = model_parameter("s2_tail", 0.0);
        range = model_parameter("s2_range_v", 0.0);
        recovery_over = model_parameter("s2_recovery_over", 0.0);
        storage_noise = 1.0e-6 * model_parameter("s2_storage_noise_uv", 0.0);
        amplify_noise = 1.0e-6 * model_parameter("s2_amplify_noise_uv", 0.0);
        names = '{"a", "b"};
        foreach (names[bank]) begin
            ratio[bank] = model_parameter({"s2_ratio_", names[bank]}, 0.0);
            transfer[bank] = model_parameter({"s2_transfer_", names[bank]}, 0.0);
            offset[bank] = 1.0e-3 * model_parameter({"s2_offset_", names[bank], "_mv"}, 0.0);
            coupling_input[bank] = model_parameter({"s2_coupling_input_", names[bank]}, 0.0);
            coupling_dac1[bank] = model_parameter({"s2_coupling_dac1_", names[bank]}, 0.0);
        end
        gain_factor = 1.0 / (1.0 + 1.0 / (beta * gain));

        sigma = model_parameter("cap_unit_sigma", 0.0);
        if (model_enabled("mismatch")) begin
            foreach (names[bank]) begin
                draw_bank(bank, sigma, fp, dp, fn, dn);
                ratio[bank] += 0.5 * (dp / fp + dn / fn) - 1.0;
            end
        end

        noisy = model_enabled("noise");
        seed = model_seed(20);
        resp = vcm;
        resn = vcm;
    end

    // unfolding
    // The DAC2 selects rise with the bank's switches, so the level is read a
    // picosecond later. The output is given its settled value at once, so a
    // reader at the fall of be_sample never sees the last conversion's
    // residue; the fall then sets the value settled to that instant.
    real start, target, last_over;
    integer active;

    initial begin
        active = -1;
        last_over = 0.0;
    end

    function automatic real unfolded(input integer bank);
        real residue, level, plate;
        residue = bank == A ? held_a : held_b;
        plate = bank == A ? level_a : level_b;
        level = ((selp ? 1.0 : 0.0) - (seln ? 1.0 : 0.0)) * (refp - refn);
        unfolded = gain_factor * ((2.0 + ratio[bank]) * (1.0 + transfer[bank]) * residue
                                  - (1.0 + ratio[bank]) * level)
                   + offset[bank] + coupling_input[bank] * bottom + coupling_dac1[bank] * plate
                   + recovery_over * last_over;
    endfunction

    function automatic real clamped(input real value);
        clamped = range > 0.0 && value > range ? range : (range > 0.0 && value < -range ? -range : value);
    endfunction

    task automatic drive(input real value);
        resp = vcm + 0.5 * value;
        resn = vcm - 0.5 * value;
    endtask

    always @(posedge a2 or posedge b2) begin
        start = $realtime;
        #0.001;
        active = a2 ? A : (b2 ? B : -1);
        if (active >= 0) drive(clamped((1.0 - tail) * unfolded(active)));
    end

    // The slow tail is the share of the step that the amplifier still owes.
    always @(negedge be_sample)
        if (active >= 0) begin
            real value;
            target = unfolded(active);
            if (noisy) target += 4.0 * $sqrt(storage_noise ** 2 + amplify_noise ** 2) * `STANDARD_NORMAL(seed);
            value = settle(0.0, (1.0 - tail) * target, 1.0e-9 * ($realtime - start), tau, slew);
            drive(clamped(value));
            last_over = value - clamped(value);
        end

    // OTA2 back in unity feedback once the bank has left
    always @(negedge a2 or negedge b2)
        if (!a2 && !b2) begin
            active = -1;
            drive(0.0);
        end

endmodule
