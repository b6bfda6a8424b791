// Sequencer timeline with forced comparator decisions, for the block benches
`timescale 1ns/1ps

module timeline_tb;

    localparam real TICK = 6.25;
    localparam real CONVERSION = 100.0;
    // first tick 0 after reset, as in the whole-circuit benches
    localparam real FIRST = 221.875;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic c1_high = 1'b0, c1_low = 1'b1, c2_high = 1'b0, c2_low = 1'b1;
    logic [0:19] switch_vec, switchb_vec;
    logic [0:10] other_vec;

    sequencer_cosim dut (
        .in_vec({clk, rst_n, c1_high, c1_low, c2_high, c2_low}),
        .switch_vec, .switchb_vec, .other_vec
    );

    // clock rises at 3.125 ns + n 6.25 ns, reset released at 200 ns
    initial begin
        #3.125 clk = 1'b1;
        forever #3.125 clk = ~clk;
    end

    initial #200 rst_n = 1'b1;

    // digits
    // One line "D1 D2" a conversion. Both decisions are set at tick 2, well
    // away from their captures at ticks 7.5 and 11.5.
    string path;
    integer file, status, count;
    integer d1, d2;

    function automatic logic [1:0] comparators(input integer value);
        comparators = value > 0 ? 2'b11 : (value == 0 ? 2'b01 : 2'b00);
    endfunction

    initial begin
        if (!$value$plusargs("digits=%s", path)) $fatal(1, "timeline: no +digits=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "timeline: cannot open %s", path);
        count = 0;
        #(FIRST + 2 * TICK);
        forever begin
            status = $fscanf(file, "%d %d\n", d1, d2);
            if (status != 2) begin
                #(CONVERSION);
                $fclose(file);
                $finish;
            end
            {c1_high, c1_low} = comparators(d1);
            {c2_high, c2_low} = comparators(d2);
            count = count + 1;
            #(CONVERSION);
        end
    end

    // every change of the controls, with its time in ns
    always @(switch_vec or switchb_vec or other_vec)
        $strobe("%0.4f %b %b %b", $realtime, switch_vec, switchb_vec, other_vec);

endmodule
