// Reset test of the logic that runs in ngspice (the sequencer and both sub-ADC
// logic blocks, through their d_cosim container): every output must be known
// while rst_n is low and after its release, from a start where every register
// and comparator input is unknown.

`timescale 1ns/1ps

module sequencer_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic above1_high = 1'bx, above1_low = 1'bx, above2_high = 1'bx, above2_low = 1'bx;

    logic [0:19] switch_vec, switchb_vec;
    logic [0:10] other_vec;

    sequencer_cosim dut (
        .in_vec({clk, rst_n, above1_high, above1_low, above2_high, above2_low}),
        .switch_vec, .switchb_vec, .other_vec
    );

    always #3.125 clk = ~clk;

    wire [50:0] outputs = {switch_vec, switchb_vec, other_vec};

    integer unknown_in_reset = 0;
    integer unknown_after = 0;

    task automatic count(inout integer total);
        for (int bit_index = 0; bit_index < 51; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                total++;
    endtask

    initial begin
        // reset asserted from an unknown start, comparators still unknown
        #10 rst_n = 1'b0;
        #1 count(unknown_in_reset);
        repeat (32) @(negedge clk) count(unknown_in_reset);

        // release, comparators toggling
        above1_high = 1'b0; above1_low = 1'b1; above2_high = 1'b1; above2_low = 1'b1;
        #0.7 rst_n = 1'b1;
        repeat (64) begin
            @(negedge clk) count(unknown_after);
            above1_high = $random; above1_low = above1_high | $random;
            above2_high = $random; above2_low = above2_high | $random;
        end

        $display("reset_unknowns = %0d", unknown_in_reset + unknown_after);
        $finish;
    end

endmodule
