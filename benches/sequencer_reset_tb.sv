// Reset test of the sequencer: every output must be known while rst_n is low
// and after its release, from a start where every register is unknown.

`timescale 1ns/1ps

module sequencer_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic c1_high = 1'bx, c1_low = 1'bx, c2_high = 1'bx, c2_low = 1'bx;

    logic phi1, phi1e, phi2, a1t, a1b, a2, ar, b1t, b1b, b2, br;
    logic az2, rs2, lat1, lat2, be_sample, pre, cha;
    logic [1:0] d1, d2;
    logic [2:0] coarse;

    sequencer dut (.*);

    always #3.125 clk = ~clk;

    wire [27:0] outputs = {phi1, phi1e, phi2, a1t, a1b, a2, ar, b1t, b1b, b2, br,
                           az2, rs2, lat1, lat2, be_sample, pre, cha, d1, d2, coarse};

    integer unknown_in_reset = 0;
    integer unknown_after = 0;

    task automatic count(inout integer total);
        for (int bit_index = 0; bit_index < 28; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                total++;
    endtask

    initial begin
        // reset asserted from an unknown start, comparators still unknown
        #10 rst_n = 1'b0;
        #1 count(unknown_in_reset);
        repeat (32) @(negedge clk) count(unknown_in_reset);

        // release, comparators toggling
        c1_high = 1'b0; c1_low = 1'b1; c2_high = 1'b1; c2_low = 1'b1;
        #0.7 rst_n = 1'b1;
        repeat (64) begin
            @(negedge clk) count(unknown_after);
            c1_high = $random; c1_low = $random;
            c2_high = $random; c2_low = c2_high | $random;
        end

        $display("reset_unknowns = %0d", unknown_in_reset + unknown_after);
        $finish;
    end

endmodule
