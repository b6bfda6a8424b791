// Stage 1: Cs1 samples the input, and the bank in stage 1 (A or B) collects
// the residue Vres1 = 2 Vin - D1 Vref with the ratios of its capacitors, the
// finite gain of OTA1, the recovery of OTA1 from the kick that starts the
// sampling phase, single-pole settling with a slew limit and a slow tail, the
// charge of the autozero switch and the couplings of the conversion before.
// OTA1 stops at its output range, and the bank then holds what the summing
// node lets through. Each bank holds its residue, as charge, until it
// unfolds into stage 2.
`timescale 1ns/1ps

module mdac1_model (
    input  real  vinp,
    input  real  vinn,
    input  real  refp,
    input  real  refn,
    input  logic phi1,
    input  logic phi1e,
    input  logic phi2,
    input  logic a1t,
    input  logic a1b,
    input  logic ar,
    input  logic b1t,
    input  logic b1b,
    input  logic br,
    input  logic selp,
    input  logic sel0,
    input  logic seln,
    input  logic sel2p,
    input  logic sel2n,
    output real  out1,
    output real  held_a,
    output real  held_b,
    output real  level_a,
    output real  level_b,
    output real  bottom
);

    `include "parameters.svh"
    `include "settling.svh"
    `include "bank_units.svh"

    localparam integer A = 0;
    localparam integer B = 1;

    // amplifier and switch
    real gain, beta, tau, slew, tail, range;
    real recovery_kick, recovery_slew, recovery_tau, recovery_rate, recovery_over;
    real injection_gain;
    real sample_noise, amplify_noise;

    // each bank
    real ratio_in [2];
    real ratio_dac [2];
    real offset [2];
    real memory_residue [2];
    real memory_dac2 [2];

    real gain_factor;
    integer seed;
    logic noisy;

    initial begin
        real sigma, fp, dp, fn, dn, cs_p [4], cs_n [4];
        string names [2];

        gain = model_parameter("s1_gain", 1.0e12);
        beta = model_parameter("s1_beta", 1.0 / 3.0);
        tau = 1.0e-9 * model_parameter("s1_tau_ns", 0.0);
        slew = 1.0e6 * model_parameter("s1_slew_v_per_us", 0.0);
        tail = model_parameter("s1_tail", 0.0);
        range = model_parameter("s1_range_v", 0.0);
        recovery_kick = model_parameter("s1_recovery_kick", 0.0);
        recovery_slew = model_parameter("s1_recovery_slew", 0.0);
        recovery_tau = 1.0e-9 * model_parameter("s1_recovery_tau_ns", 0.0);
        recovery_rate = 1.0e6 * model_parameter("s1_recovery_slew_v_per_us", 0.0);
        recovery_over = model_parameter("s1_recovery_over", 0.0);
        injection_gain = model_parameter("s1_injection_gain", 0.0);
        sample_noise = 1.0e-6 * model_parameter("s1_sample_noise_uv", 0.0);
        amplify_noise = 1.0e-6 * model_parameter("s1_amplify_noise_uv", 0.0);
        names = '{"a", "b"};
        foreach (names[bank]) begin
            ratio_in[bank] = model_parameter({"s1_ratio_in_", names[bank]}, 0.0);
            ratio_dac[bank] = model_parameter({"s1_ratio_dac_", names[bank]}, 0.0);
            offset[bank] = 1.0e-3 * model_parameter({"s1_offset_", names[bank], "_mv"}, 0.0);
            memory_residue[bank] = model_parameter({"s1_memory_residue_", names[bank]}, 0.0);
            memory_dac2[bank] = model_parameter({"s1_memory_dac2_", names[bank]}, 0.0);
        end

        // The bank holds charge, so the stage-1 gain error seen by stage 2
        // is (Cs1 + Cp)/(Cb A1), not 1/(beta1 A1).
        gain_factor = (1.0 + 1.0 / gain) / (1.0 + 1.0 / (beta * gain));

        // capacitor mismatch, unit by unit: Cs1 halves a and b, then each bank
        sigma = model_parameter("cap_unit_sigma", 0.0);
        if (model_enabled("mismatch")) begin
            seed = model_seed(50);
            foreach (cs_p[unit]) cs_p[unit] = 1.0 + sigma * `STANDARD_NORMAL(seed);
            foreach (cs_n[unit]) cs_n[unit] = 1.0 + sigma * `STANDARD_NORMAL(seed);
            foreach (names[bank]) begin
                draw_bank(bank, sigma, fp, dp, fn, dn);
                ratio_in[bank] += 0.5 * ((cs_p[0] + cs_p[1] + cs_p[2] + cs_p[3]) / (2.0 * (fp + dp))
                                       + (cs_n[0] + cs_n[1] + cs_n[2] + cs_n[3]) / (2.0 * (fn + dn))) - 1.0;
                ratio_dac[bank] += 0.5 * ((cs_p[0] + cs_p[1]) / (fp + dp)
                                        + (cs_n[0] + cs_n[1]) / (fn + dn)) - 1.0;
            end
        end

        noisy = model_enabled("noise");
        seed = model_seed(10);
        out1 = 0.0;
        held_a = 0.0;
        held_b = 0.0;
        level_a = 0.0;
        level_b = 0.0;
    end

    // sampling, at the release of the summing node
    // The kick is the step of the Cs1 bottom plates when sampling starts,
    // from the DAC1 level of the conversion before (half a) and vcm (half b)
    // to the input. OTA1 takes it back in unity feedback as a single pole
    // with a slew limit until the release; what is left, a share of the kick
    // and an over-range conversion before add to the charge frozen here. The
    // DAC2 level in use while stage 1 samples belongs to the conversion
    // before, and couples into the same charge.
    real sampled, kick, recovery, dac2_level, sampling_start;
    real level, target, start, last_residue, last_level, last_over;

    initial sampling_start = 0.0;

    always @(posedge phi1) sampling_start = $realtime;

    always @(negedge phi1e) begin
        sampled = vinp - vinn;
        if (noisy) sampled += sample_noise * `STANDARD_NORMAL(seed);
        kick = 2.0 * sampled - last_level;
        recovery = recovery_kick * kick + recovery_over * last_over
                   + recovery_slew * settle(kick, 0.0, 1.0e-9 * ($realtime - sampling_start),
                                            recovery_tau, recovery_rate);
        dac2_level = ((sel2p ? 1.0 : 0.0) - (sel2n ? 1.0 : 0.0)) * (refp - refn);
    end

    // OTA1 back in unity feedback
    always @(posedge phi1e) out1 = 0.0;

    // amplify, from the DAC1 selects, which rise with phi2
    integer active;

    initial begin
        active = -1;
        level = 0.0;
        last_residue = 0.0;
        last_level = 0.0;
        last_over = 0.0;
    end

    // OTA1's output stops at its range
    function automatic real clamped(input real value);
        clamped = range > 0.0 && value > range ? range : (range > 0.0 && value < -range ? -range : value);
    endfunction

    // With the output stopped, the summing node takes the rest through the
    // feedback factor, and the bank holds (1 - beta) range + beta value.
    function automatic real limited(input real value);
        limited = clamped(value) == value ? value : (1.0 - beta) * clamped(value) + beta * value;
    endfunction

    always @(posedge selp or posedge sel0 or posedge seln) begin
        active = a1b ? A : (b1b ? B : -1);
        level = ((selp ? 1.0 : 0.0) - (seln ? 1.0 : 0.0)) * (refp - refn);
        if (active >= 0) begin
            target = gain_factor * (2.0 * (1.0 + ratio_in[active]) * sampled
                                    - (1.0 + ratio_dac[active]) * level)
                     + recovery + injection_gain * sampled + offset[active]
                     + memory_residue[active] * last_residue
                     + memory_dac2[active] * dac2_level;
            if (noisy) target += 2.0 * amplify_noise * `STANDARD_NORMAL(seed);
            start = $realtime;
            // the stage-2 comparators read the OTA output, which stops at its range
            out1 = clamped((1.0 - tail) * target);
        end
    end

    // release from the summing node, settled for as long as the bank amplified
    // The slow tail is the share of the step that the amplifier still owes.
    function automatic real released();
        real value;
        value = settle(0.0, (1.0 - tail) * target, 1.0e-9 * ($realtime - start), tau, slew);
        released = limited(value);
        last_residue = released;
        last_level = level;
        last_over = value - clamped(value);
    endfunction

    always @(negedge a1t)
        if (active == A) begin
            held_a = released();
            level_a = level;
            active = -1;
        end

    always @(negedge b1t)
        if (active == B) begin
            held_b = released();
            level_b = level;
            active = -1;
        end

    // bank reset
    always @(posedge ar) held_a = 0.0;
    always @(posedge br) held_b = 0.0;

    // Cs1 bottom plates of the DAC half: on the DAC level in phi2, else tracking
    assign bottom = phi2 ? level : vinp - vinn;

endmodule
