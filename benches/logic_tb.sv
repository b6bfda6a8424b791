// Self-checking bench of the logic around the real-number model

`timescale 1ns/1ps

module logic_tb;

    localparam real TICK = 6.25;
    localparam real HALF_TICK = TICK / 2;
    localparam real SLACK = 0.001;
    // OTA1's settling after the summing-node clamp lets go
    localparam real CLAMP_SETTLE = 3 * TICK;
    localparam real VCM = 0.9;
    localparam real REFP = 1.2;
    localparam real REFN = 0.6;
    localparam real VREF = REFP - REFN;
    localparam int DISCARDED = 4;
    localparam int RAMP_SAMPLES = 512;
    localparam real RAMP_PEAK = 0.595;
    localparam int SINE_SAMPLES = 512;
    localparam int SINE_CYCLES = 61;
    // -1 dBFS
    localparam real SINE_PEAK = 0.5348;
    localparam int SAMPLES = DISCARDED + RAMP_SAMPLES + SINE_SAMPLES;
    localparam int MAX_CYCLES = 16 * (SAMPLES + 8) + 64;
    localparam int SHOWN = 20;

    // source
    logic clk = 1'b0;
    logic rst_n = 1'bx;
    real vin = 0.0;
    real vinp, vinn, refp, refn, vcm;
    real resp, resn;
    logic be_sample;
    logic [1:0] d1, d2;
    logic [2:0] coarse;

    assign vinp = VCM + vin / 2;
    assign vinn = VCM - vin / 2;
    assign refp = REFP;
    assign refn = REFN;
    assign vcm = VCM;

    always #(HALF_TICK) clk = ~clk;

    foyfront_model dut (
        .clk, .rst_n, .vinp, .vinn, .refp, .refn, .vcm,
        .resp, .resn, .be_sample, .d1, .d2, .coarse
    );

    // failure count
    int failures = 0;
    bit complete = 1'b0;
    bit stalled = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // controls, one bit each
    typedef enum int {
        PHI1, PHI1E, PHI2, A1T, A1B, A2, AR, B1T, B1B, B2, BR, AZ2, RS2, BE, CONTROLS
    } control_t;

    logic [CONTROLS-1:0] now_on, was_on;
    realtime rose [CONTROLS];
    realtime fell [CONTROLS];

    assign now_on[PHI1] = dut.seq.phi1;
    assign now_on[PHI1E] = dut.seq.phi1e;
    assign now_on[PHI2] = dut.seq.phi2;
    assign now_on[A1T] = dut.seq.a1t;
    assign now_on[A1B] = dut.seq.a1b;
    assign now_on[A2] = dut.seq.a2;
    assign now_on[AR] = dut.seq.ar;
    assign now_on[B1T] = dut.seq.b1t;
    assign now_on[B1B] = dut.seq.b1b;
    assign now_on[B2] = dut.seq.b2;
    assign now_on[BR] = dut.seq.br;
    assign now_on[AZ2] = dut.seq.az2;
    assign now_on[RS2] = dut.seq.rs2;
    assign now_on[BE] = dut.seq.be_sample;

    function automatic string label(input int index);
        case (index)
            PHI1: label = "phi1";
            PHI1E: label = "phi1e";
            PHI2: label = "phi2";
            A1T: label = "a1t";
            A1B: label = "a1b";
            A2: label = "a2";
            AR: label = "ar";
            B1T: label = "b1t";
            B1B: label = "b1b";
            B2: label = "b2";
            BR: label = "br";
            AZ2: label = "az2";
            RS2: label = "rs2";
            BE: label = "be_sample";
            default: label = "?";
        endcase
    endfunction

    function automatic string names(input logic [CONTROLS-1:0] group);
        names = "";
        for (int index = 0; index < CONTROLS; index++)
            if (group[index]) names = {names, names == "" ? "" : " ", label(index)};
    endfunction

    // Two groups that must never be on together, with at least a gap between
    // the last fall of one and the next rise of the other.
    task automatic exclusive(input logic [CONTROLS-1:0] first, input logic [CONTROLS-1:0] second,
                             input real gap, input logic [CONTROLS-1:0] up);
        realtime first_fell = -1.0e9, second_fell = -1.0e9;
        for (int index = 0; index < CONTROLS; index++) begin
            if (first[index] && fell[index] > first_fell) first_fell = fell[index];
            if (second[index] && fell[index] > second_fell) second_fell = fell[index];
        end
        if ((now_on & first) != 0 && (now_on & second) != 0)
            fail($sformatf("%s overlaps %s", names(now_on & first), names(now_on & second)));
        if ((up & first) != 0 && $realtime - SLACK - second_fell < gap - SLACK)
            fail($sformatf("%s rises %0.3f ns after %s fell", names(up & first),
                           $realtime - SLACK - second_fell, names(second)));
        if ((up & second) != 0 && $realtime - SLACK - first_fell < gap - SLACK)
            fail($sformatf("%s rises %0.3f ns after %s fell", names(up & second),
                           $realtime - SLACK - first_fell, names(first)));
    endtask

    // A bank's reset stays on after the bank has joined stage 1, holding the
    // summing node on vcm early in sampling, so it must be on when phi1 rises.
    // It must never start on a connected bank (that would clear a held
    // residue), never last into amplification, and must be off CLAMP_SETTLE
    // before phi1e falls.
    task automatic clamps(input int reset, input logic [CONTROLS-1:0] connection,
                          input logic [CONTROLS-1:0] up, input logic [CONTROLS-1:0] down);
        realtime connection_fell = -1.0e9;
        for (int index = 0; index < CONTROLS; index++)
            if (connection[index] && fell[index] > connection_fell) connection_fell = fell[index];
        if (up[reset] && ((now_on & connection) != 0 || $realtime - SLACK - connection_fell < HALF_TICK - SLACK))
            fail($sformatf("%s rises on a bank connected to stage 1", label(reset)));
        if (up[PHI1] && (now_on & connection) != 0 && !now_on[reset])
            fail($sformatf("%s is off when phi1 rises on its bank, so nothing clamps the summing node", label(reset)));
        if (now_on[reset] && (now_on & connection) != 0 && (!now_on[PHI1E] || now_on[PHI2]))
            fail($sformatf("%s overlaps %s outside sampling", label(reset), names(now_on & connection)));
        if (down[PHI1E] && (now_on & connection) != 0) begin
            if (now_on[reset])
                fail($sformatf("%s is on when phi1e falls", label(reset)));
            else if ($realtime - SLACK - fell[reset] < CLAMP_SETTLE - SLACK)
                fail($sformatf("%s falls %0.3f ns before phi1e, less than %0.2f ns", label(reset),
                               $realtime - SLACK - fell[reset], CLAMP_SETTLE));
        end
    endtask

    // An early control must fall at least half a tick before its own control,
    // within the same high period of that control.
    task automatic leads(input int early, input int late, input logic [CONTROLS-1:0] down);
        if (down[late]) begin
            if (now_on[early])
                fail($sformatf("%s falls while %s is still high", label(late), label(early)));
            else if (fell[early] < rose[late] || fell[late] - fell[early] < HALF_TICK - SLACK)
                fail($sformatf("%s falls %0.3f ns after %s, not half a tick", label(late),
                               fell[late] - fell[early], label(early)));
        end
    endtask

    function automatic logic [CONTROLS-1:0] bits(input int a, input int b = -1, input int c = -1);
        bits = '0;
        bits[a] = 1'b1;
        if (b >= 0) bits[b] = 1'b1;
        if (c >= 0) bits[c] = 1'b1;
    endfunction

    initial begin
        was_on = '0;
        for (int index = 0; index < CONTROLS; index++) begin
            rose[index] = -1.0e9;
            fell[index] = -1.0e9;
        end
    end

    // control checks, a picosecond after every change
    always @(now_on) begin
        logic [CONTROLS-1:0] up, down;
        #(SLACK);
        if ($isunknown(now_on)) begin
            if (rst_n === 1'b1) fail($sformatf("controls unknown: %b", now_on));
        end else begin
            up = now_on & ~was_on;
            down = ~now_on & was_on;
            for (int index = 0; index < CONTROLS; index++) begin
                if (up[index]) rose[index] = $realtime - SLACK;
                if (down[index]) fell[index] = $realtime - SLACK;
            end

            // input and amplify phases, a tick apart
            exclusive(bits(PHI1), bits(PHI2), TICK, up);

            // no bank reset with the bank in stage 2
            exclusive(bits(AR), bits(A2), HALF_TICK, up);
            exclusive(bits(BR), bits(B2), HALF_TICK, up);

            // the reset runs on into stage 1 only as the clamp of sampling
            clamps(AR, bits(A1T, A1B), up, down);
            clamps(BR, bits(B1T, B1B), up, down);

            // stage 2 idles only once the unfolded bank has left
            exclusive(bits(AZ2, RS2), bits(A2, B2), HALF_TICK, up);

            // early phases
            leads(PHI1E, PHI1, down);
            leads(BE, PHI1, down);
            leads(A1T, A1B, down);
            leads(B1T, B1B, down);
            leads(AZ2, RS2, down);

            was_on = now_on;
        end
    end

    // A stage's digit moves only while its DAC phase is low, so its DAC
    // selects move only with the phase. The flow leaves the path from the
    // digit registers to the selects untimed on this account.
    always @(dut.stage1_logic.high or dut.stage1_logic.low)
        if (rst_n === 1'b1 && dut.stage1_logic.phase !== 1'b0) fail("the stage-1 digit moves in its DAC phase");

    always @(dut.stage2_logic.high or dut.stage2_logic.low)
        if (rst_n === 1'b1 && dut.stage2_logic.phase !== 1'b0) fail("the stage-2 digit moves in its DAC phase");

    // samples through the pipeline, by index
    localparam int SLOTS = SAMPLES + 16;
    real sample_vin [SLOTS];
    int sample_d1 [SLOTS];
    int sample_d2 [SLOTS];
    bit has_d1 [SLOTS];
    bit has_d2 [SLOTS];
    int newest = -1;
    int oldest = 0;

    // Stage 1 takes the input when its summing node is released.
    always @(negedge dut.seq.phi1e) if (rst_n && newest < SLOTS - 1) begin
        newest++;
        sample_vin[newest] = vin;
        has_d1[newest] = 1'b0;
        has_d2[newest] = 1'b0;
    end

    function automatic int digit(input logic high, input logic low);
        digit = high ? 1 : (low ? 0 : -1);
    endfunction

    // D1 of the newest sample is held by phi2, D2 by the end of phi2
    always @(posedge dut.seq.phi2) if (rst_n && newest >= 0) begin
        sample_d1[newest] = digit(dut.stage1_logic.high, dut.stage1_logic.low);
        has_d1[newest] = 1'b1;
    end

    always @(negedge dut.seq.phi2) if (rst_n && newest >= 0) begin
        sample_d2[newest] = digit(dut.stage2_logic.high, dut.stage2_logic.low);
        has_d2[newest] = 1'b1;
    end

    // bank use
    int stage1_bank = -1;
    int cha_changes = 0;
    int conversions = 0;

    always @(dut.seq.cha) if (rst_n) cha_changes++;

    always @(posedge dut.seq.phi2) if (rst_n) begin
        int bank;
        #(SLACK);
        bank = dut.seq.a1b && dut.seq.a1t && !dut.seq.b1b && !dut.seq.b1t ? 0
             : dut.seq.b1b && dut.seq.b1t && !dut.seq.a1b && !dut.seq.a1t ? 1 : -1;
        if (bank < 0) fail("not exactly one bank across stage 1 in phi2");
        if (stage1_bank >= 0 && cha_changes != 1)
            fail($sformatf("cha changed %0d times in one conversion", cha_changes));
        if (stage1_bank >= 0 && bank == stage1_bank) fail("stage 1 took two samples on one bank");
        stage1_bank = bank;
        cha_changes = 0;
    end

    // outputs, at the fall of be_sample
    real held = 0.0;
    int checked = 0;
    // digit pairs visited by the ramp (0) and the sine (1)
    int pairs [2][3][3];

    always @(resp or resn or be_sample) if (be_sample) held = resp - resn;

    function automatic int ideal_code(input real voltage);
        real scaled;
        scaled = $floor((voltage / VREF + 1.0) * 512.0);
        ideal_code = scaled < 0 ? 0 : scaled > 1023 ? 1023 : int'(scaled);
    endfunction

    function automatic int output_code(input real residue, input int stage1, input int stage2);
        real scaled;
        int back_end, code;
        scaled = $floor((residue / VREF + 1.0) * 128.0);
        back_end = scaled < 0 ? 0 : scaled > 255 ? 255 : int'(scaled);
        code = back_end + 128 * (2 * stage1 + stage2 + 3);
        output_code = code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    function automatic bit legal(input logic [1:0] code);
        legal = code == 2'b00 || code == 2'b01 || code == 2'b11;
    endfunction

    always @(negedge be_sample) if (rst_n) begin
        int stage2_bank, index, out1, out2, expected, code, ideal;
        real residue, error;

        conversions++;
        residue = held;

        // stage-2 bank, the one that took the previous sample
        stage2_bank = dut.seq.a2 && !dut.seq.b2 ? 0 : dut.seq.b2 && !dut.seq.a2 ? 1 : -1;
        if (conversions > 1 && stage2_bank < 0) fail("not exactly one bank in stage 2 at the back-end sample");
        if (conversions > 1 && stage2_bank >= 0 && stage1_bank >= 0 && stage2_bank != stage1_bank)
            fail("stage 2 unfolds a bank that did not take the previous sample");

        // the oldest sample whose digits are both known
        while (oldest < newest && !(has_d1[oldest] && has_d2[oldest])) begin
            fail($sformatf("sample %0d left the pipeline without its digits", oldest));
            oldest++;
        end
        if (oldest <= newest && has_d1[oldest] && has_d2[oldest]) begin
            index = oldest++;
            if (index >= DISCARDED) begin
                checked++;
                if (!legal(d1) || !legal(d2)) begin
                    fail($sformatf("sample %0d: digit code d1 %b d2 %b", index, d1, d2));
                end else begin
                    out1 = digit(d1[1], d1[0]);
                    out2 = digit(d2[1], d2[0]);

                    // digits of this sample, and their sum
                    if (out1 != sample_d1[index] || out2 != sample_d2[index])
                        fail($sformatf("sample %0d: digits %0d %0d leave with the residue of digits %0d %0d",
                                       index, out1, out2, sample_d1[index], sample_d2[index]));
                    expected = 2 * out1 + out2 + 3;
                    if (coarse !== 3'(expected))
                        fail($sformatf("sample %0d: coarse %0d, not %0d", index, coarse, expected));

                    // residue of this sample
                    error = residue - (4.0 * sample_vin[index] - (2 * sample_d1[index] + sample_d2[index]) * VREF);
                    if (error > 2 * VREF / 512 || error < -2 * VREF / 512)
                        fail($sformatf("sample %0d: residue %0.4f V is %0.4f V from its own", index, residue, error));

                    // code against an ideal converter
                    code = output_code(residue, out1, out2);
                    ideal = ideal_code(sample_vin[index]);
                    if (code - ideal > 1 || ideal - code > 1)
                        fail($sformatf("sample %0d: code %0d, ideal %0d (vin %0.5f V)", index, code, ideal,
                                       sample_vin[index]));
                    pairs[index >= DISCARDED + RAMP_SAMPLES][sample_d1[index] + 1][sample_d2[index] + 1]++;
                end
            end
        end else if (conversions > DISCARDED + 1) begin
            fail("no finished sample at the back-end sample");
        end
    end

    // stimulus, set in phi2 away from the sampling edge
    function automatic real stimulus(input int index);
        int kept;
        kept = index < DISCARDED ? 0 : index - DISCARDED;
        if (kept < RAMP_SAMPLES)
            stimulus = -RAMP_PEAK + 2.0 * RAMP_PEAK * kept / (RAMP_SAMPLES - 1);
        else
            stimulus = SINE_PEAK * $sin(2.0 * 3.14159265358979 * SINE_CYCLES * (kept - RAMP_SAMPLES) / SINE_SAMPLES);
    endfunction

    function automatic int unvisited(input int stimulus);
        unvisited = 0;
        for (int first = 0; first < 3; first++)
            for (int second = 0; second < 3; second++)
                if (pairs[stimulus][first][second] == 0) unvisited++;
    endfunction

    initial begin
        int applied;

        // reset, longer than 200 ns
        vin = stimulus(0);
        #1 rst_n = 1'b0;
        #250.3 rst_n = 1'b1;

        applied = 1;
        while (applied < SAMPLES + 2) begin
            @(posedge dut.seq.phi2);
            #(4 * TICK);
            vin = stimulus(applied < SAMPLES ? applied : SAMPLES - 1);
            applied++;
        end
        wait (checked == SAMPLES - DISCARDED);

        if (unvisited(0) > 0) fail($sformatf("the ramp left %0d digit pairs unvisited", unvisited(0)));
        if (unvisited(1) > 0) fail($sformatf("the sine left %0d digit pairs unvisited", unvisited(1)));
        complete = 1'b1;
        $finish;
    end

    // A run that stalls is cut off by a cycle count.
    initial begin
        repeat (MAX_CYCLES) @(posedge clk);
        fail($sformatf("only %0d of %0d conversions checked after %0d cycles", checked, SAMPLES - DISCARDED,
                       MAX_CYCLES));
        stalled = 1'b1;
        $finish;
    end

    // Tasks can't run here, so the early end is counted in place.
    final begin
        if (!complete && !stalled) begin
            failures++;
            $display("FAIL: the run ended early");
        end
        $display("logic bench: %0d of %0d conversions checked, digit pairs visited %0d of 9 (ramp) and %0d of 9 (sine)",
                 checked, SAMPLES - DISCARDED, 9 - unvisited(0), 9 - unvisited(1));
        $display("failures = %0d", failures);
    end

endmodule
