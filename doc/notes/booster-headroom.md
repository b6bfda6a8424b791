# Gain boosters out of range

Three faults were met in the OTAs' gain boosters.

- A five-transistor NMOS-input booster on the PMOS cascodes put its output below its own pair's source, so its input device went into triode at ss_cold; the gain sweep could not reach the +-0.35 V swing and the worst slope at ss_hot fell to 61.6 dB. It was replaced by a symmetric current-mirror booster with lvt PMOS diodes, whose output swings rail to rail.
- The first booster references left the fold sources 0.16 V of drain voltage, costing 12 dB, and took 0.49 V off the bottom of the swing at ss_hot. The Vgs-difference generators were retuned.
- Without compensation the PMOS booster loop had 24 degrees of margin and rang at 80 MHz. MIM capacitors on the cascode gates and shorter booster mirrors brought every booster loop above 77 degrees at every corner.

Figures: scratch DC-gain and loop-gain decks of each OTA at the five corners (not committed), and the `stability` bench in the sign-off run of commit f39dae4.
