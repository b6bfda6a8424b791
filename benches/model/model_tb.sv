// Bench of the real-number model: a ramp, a sine or a slow ramp at the input,
// one line a conversion from an ideal 8-bit back end
`timescale 1ns/1ps

module model_tb;

    localparam real TICK = 6.25;
    localparam real CONVERSION = 100.0;
    // first tick 0 after reset, and the sample rate
    localparam real FIRST = 221.875;
    localparam real RATE = 1.0e7;
    localparam real FULL_SCALE = 1.2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real vinp = 0.9, vinn = 0.9;
    real refp = 1.2, refn = 0.6, vcm = 0.9;
    real resp, resn;
    logic be_sample;
    logic [1:0] d1, d2;
    logic [2:0] coarse;

    foyfront_model dut (.*);

    real residue;
    integer fine, code;
    logic taken;

    back_end back (.be_sample, .resp, .resn, .refp, .refn, .coarse, .residue, .fine, .code, .taken);

    // clock rises at 3.125 ns + n 6.25 ns, reset released at 200 ns
    initial begin
        #3.125 clk = 1'b1;
        forever #3.125 clk = ~clk;
    end

    initial #200 rst_n = 1'b1;

    // stimulus
    // +ramp=N: the staircase of the ramp bench, step k held from tick 9 of
    // conversion k+3; +sine=BIN: a coherent sine of BIN cycles in +points,
    // +amplitude_dbfs below full scale; +slow=N: a linear ramp from -0.6 V to
    // +0.6 V and +margin beyond, over N conversions after the first four;
    // +inputs=FILE: one input a line for each conversion from the first,
    // each held from tick 9 of the conversion before.
    localparam integer RAMP = 0, SINE = 1, SLOW = 2, LEVELS = 3;

    integer kind, steps, bin, points, conversions, count_levels;
    real amplitude, margin;
    real levels [0:65535];

    function automatic real stimulus(input real t);
        real phase, position;
        case (kind)
            RAMP: begin
                position = $floor((t - (FIRST + 3 * CONVERSION + 9 * TICK)) / CONVERSION);
                if (position < 0.0) position = 0.0;
                if (position > steps - 1) position = steps - 1;
                stimulus = -0.5 * FULL_SCALE + (position + 0.5) * FULL_SCALE / steps;
            end
            SINE: begin
                phase = 2.0 * 3.14159265358979 * bin * RATE / points * 1.0e-9 * (t - FIRST);
                stimulus = amplitude * $sin(phase);
            end
            LEVELS: begin
                position = $floor((t - (FIRST + 9 * TICK)) / CONVERSION) + 1.0;
                if (position < 0.0) position = 0.0;
                if (position > count_levels - 1) position = count_levels - 1;
                stimulus = levels[$rtoi(position)];
            end
            default: begin
                position = (t - FIRST - 4 * CONVERSION) / (steps * CONVERSION);
                if (position < 0.0) position = 0.0;
                stimulus = (0.5 * FULL_SCALE + margin) * (2.0 * position - 1.0);
            end
        endcase
    endfunction

    // The input is set half a nanosecond ahead of every clock edge to its
    // value at the edge, so the model never reads it in the same time step.
    initial begin
        real edge_time, vin;
        #2.625;
        forever begin
            edge_time = $realtime + 0.5;
            vin = stimulus(edge_time);
            vinp = 0.9 + 0.5 * vin;
            vinn = 0.9 - 0.5 * vin;
            #3.125;
        end
    end

    // one line a conversion: input at the fall, held residue, digits, code and the unfolded bank
    string path;
    integer file, count;

    initial begin
        real dbfs;
        kind = -1;
        steps = 0;
        margin = 0.0;
        if ($value$plusargs("ramp=%d", steps)) begin
            kind = RAMP;
            conversions = steps + 5;
        end else if ($value$plusargs("sine=%d", bin)) begin
            kind = SINE;
            if (!$value$plusargs("points=%d", points)) points = 4096;
            if (!$value$plusargs("amplitude_dbfs=%f", dbfs)) dbfs = -1.0;
            amplitude = 0.5 * FULL_SCALE * 10.0 ** (dbfs / 20.0);
            conversions = points + 5;
        end else if ($value$plusargs("slow=%d", steps)) begin
            kind = SLOW;
            if (!$value$plusargs("margin=%f", margin)) margin = 0.01;
            conversions = steps + 5;
        end else if ($value$plusargs("inputs=%s", path)) begin
            kind = LEVELS;
            read_levels(path);
            conversions = count_levels + 1;
        end else $fatal(1, "model_tb: give +ramp=N, +sine=BIN, +slow=N or +inputs=FILE");
        if (!$value$plusargs("out=%s", path)) path = "model_run.csv";
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", path);
        $fdisplay(file, "conversion,time_ns,vin_v,residue_v,vref_v,d1,d2,coarse,code,bank");
        count = 0;
    end

    task automatic read_levels(input string name);
        integer handle, status;
        real value;
        handle = $fopen(name, "r");
        if (handle == 0) $fatal(1, "model_tb: cannot open %s", name);
        count_levels = 0;
        while (!$feof(handle)) begin
            status = $fscanf(handle, "%f\n", value);
            if (status == 1) begin
                if (count_levels > 65535) $fatal(1, "model_tb: %s holds too many inputs", name);
                levels[count_levels] = value;
                count_levels = count_levels + 1;
            end else if (!$feof(handle)) $fatal(1, "model_tb: %s line %0d is not a number", name, count_levels + 1);
        end
        $fclose(handle);
        if (count_levels == 0) $fatal(1, "model_tb: %s holds no inputs", name);
    endtask

    function automatic integer digit(input logic [1:0] bits);
        digit = bits == 2'b11 ? 1 : (bits == 2'b01 ? 0 : (bits == 2'b00 ? -1 : 9));
    endfunction

    always @(taken) if ($realtime > FIRST) begin
        $fdisplay(file, "%0d,%0.4f,%.9f,%.9f,%.9f,%0d,%0d,%0d,%0d,%s", count, $realtime,
                  vinp - vinn, residue, refp - refn, digit(d1), digit(d2), coarse, code,
                  dut.a2 ? "A" : (dut.b2 ? "B" : "-"));
        count = count + 1;
        if (count == conversions) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
