// Digit capture and DAC selects of one stage's sub-ADC.
// The two comparators' decisions are taken once a conversion, at the first
// falling clock edge after the comparator clock rises, and held until the next
// decision. Each DAC select is high while the stage's DAC phase is high and
// the held digit asks for its level.

`timescale 1ns/1ps

module subadc_logic (
    input  logic clk,
    input  logic rst_n,
    input  logic lat,
    input  logic phase,
    input  logic above_high,
    input  logic above_low,
    output logic high,
    output logic low,
    output logic sel_p,
    output logic sel_0,
    output logic sel_n
);

    // digit capture
    // Reset holds digit 0, so a DAC phase held through reset selects vcm.
    logic taken;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            taken <= 1'b0;
            high <= 1'b0;
            low <= 1'b1;
        end else begin
            taken <= lat;
            if (lat && !taken) begin
                high <= above_high;
                low <= above_low;
            end
        end

    // DAC decode
    // The held digit changes half a tick after the comparator clock rises,
    // while the DAC phase is low, so the selects switch only with the phase.
    // A bubble (high without low) selects refp alone.
    assign sel_p = phase & high;
    assign sel_0 = phase & !high & low;
    assign sel_n = phase & !high & !low;

endmodule
