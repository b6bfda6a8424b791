# Sequencer timing at the slow corner

The first routed sequencer missed setup by 1.23 ns at the slow corner (ss, 1.60 V, -40 C, 5% derate). Four things added up.

- The SDC set the output budgets against the falling edge in one `set_output_delay` and the hold values in a second one without `-add_delay`, which replaced the first. The flow repaired against the rising edge alone, so the outputs launched by the falling edge were never repaired. Every output delay after the first now has `-add_delay`.
- Every register that resets high became a set flip-flop, which took 1.3 to 1.6 ns from clock to output on these paths against 0.8 to 0.9 ns for a reset one. `phi2` drives the stage-1 DAC selects, and its path to `sel10` alone missed by 0.65 ns. The set flip-flops are now on the flow's don't-use list, so those registers are reset flip-flops with inverters.
- The tick comparisons went to the kit's half-adder cells, a ripple of three of them into `az2`, a half-tick path from the counter to a falling-edge register. With the adder map cleared ABC builds them as plain gates, and that path went from -0.05 to +0.2 ns.
- The comparator loop has half a tick. `lat1` and `lat2` rise at a rising edge, and the sub-ADC logic takes the decision at the next falling edge, so the sequencer's output, its driver, the comparator and the capture register share 3.125 ns. With the input buffers that the flow adds by default and the budget split as 1.4 ns out and 0.5 ns outside, the input side was left with 0.01 ns. The flow now buffers only the outputs, because the comparator inputs come straight from the sub-ADC's own buffers, and the split is 1.3 ns out, which the routed block meets with 0.07 ns to spare.

After the four changes the routed block met setup by 0.067 ns at the slow corner and hold by 0.157 ns at the fast corner (`make flow` at commit 0c7ffe7). The comparator loop remains the tightest path, so a change to the sub-ADC capture or to `lat1` and `lat2` should be rerouted before it lands.

## Output edges

That block still had edges of up to 0.77 ns at its outputs at the slow corner, where the drivers were sized with the bridges' 0.1 ns edges. The flow had buffered every output with `clkdlybuf4s15_1`, a delay cell, and the resizer, which reported 39 slew violations once the SDC held the outputs to 0.3 ns, resized none of them. `buf_4` as the output buffer left 0.43 ns on `phi1`, and a 0.3 ns limit on every net of the design crashed the resizer during placement after 4.5 minutes. The outputs are now buffered with `buf_8`, the SDC's 0.3 ns holds at both corners, and each corner report counts slew and capacitance violations, which fail the flow bench. Setup slack at the slow corner fell to 0.047 ns, on `lat1b`, and hold slack at the fast corner is 0.161 ns (`make flow` at commit 23146ba). Once the flow's top wrapped the d_cosim container, which renames every instance and so moves the placement, the routed block met setup by 0.060 ns and hold by 0.159 ns (commit 3f45ee5).

Figures: `signoff sim signoff/foyfront.toml flow` runs while designing, and OpenSTA sessions on each routed result.
