# False 99 us settling in the start-up bench

At ss_cold the `startup` bench first reported a 99 us settling time. Every node voltage was constant, but under trapezoidal integration the current read through the bench's ammeter carried a slowly decaying 3 to 4% offset (7.29 uA against 7.02 uA at DC).

Fix: the bench integrates with `method=gear`, and its final current matches the DC value. The bench also counts a core that never starts (final current under 1 uA) as unsettled, so it can't report a division by zero as a pass.

Figures: the `startup` bench at ss_cold, run while designing, and a DC operating point of the same circuit.
