Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each row below is a fault that they showed with a
concrete case, what we changed, and the run that covers it. Where the covering
run is not built yet, the row says so and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.71 V and -40 C a regular-threshold gate of 10/0.15 measures 12 to
       18 kohm with both terminals near 0.9 V, so a 1 pF node does not settle in a
       40 ns phase.
     - fatal
     - Every switch that sees 0.6 to 1.2 V is an lvt transmission gate with
       L = 0.35 um (``tg_m``, ``tg_l``, the ``tg_tee`` autozero and the CMFB's
       ``cmsw``), sized so that on-resistance times the driven capacitance stays
       under 1 ns.
     - ``switches`` bench at every corner (row ``switch_settling``); the ramp at
       ss_cold.
   * - R2
     - At tt with mismatch, OTA2's offset reaches the input as about half of its
       value, and the mismatch line of the budget was misadded and left out the
       capacitors.
     - fatal
     - OTA2 stores its offset on 1.5 pF per side while it idles, with the
       stage-2 summing node reset to ``vcm``. The mismatch budget holds capacitor
       ratio and autozero residues only.
     - Row ``residue_error_mismatch`` (three seeds). The model's stage bench
       reads stage 2's offset after storage at each corner (``s2_offset_*``),
       without mismatch.
   * - R3
     - At ff and 125 C with low MIM, 1 pF banks and a folded-cascode noise factor
       of 2 give 238 uV rms against 230.
     - serious
     - Every stage-1 capacitor is scaled by 1.5 (banks of 1.5 pF, Cs1 of 3.0 pF),
       and later to 22 um units (banks of 1.96 pF) with both OTAs scaled at the
       same current density (see the note on noise over the limit).
     - ``noise`` bench at 125 C at every corner, and at the crossings with low
       passives (``signoff/crossed.toml``).
   * - R4
     - Two 20 kohm ladders draw 60 uA through the bench's 10 ohm, so Vref is
       1.2 mV short and steps with D1 = D2 = +-1 lose 0.9 mV at the input.
     - serious
     - One shared ``res_high_po`` ladder of at least 200 kohm.
     - The ramp prints the reference pin voltages and judges the residue
       against the source voltages; the ``subadc`` bench prints the ladder current.
   * - R5
     - A control formed by gating phi2 with a bank select after the registers
       would pulse the reset of the bank that has just taken the residue.
     - serious
     - Every switch control leaves its own register (or the AND of a rising and a
       falling-edge register of the same phase), and the selects swap at tick
       15.5. A bank reset never overlaps the bank's stage-2 connection and never
       rises on a bank that is connected. It overlaps the stage-1 connection
       only as the clamp of sampling (M2), and falls three ticks before phi1e.
     - The ramp at every corner (``bank_alternation`` and the residue rows), and
       row ``logic_bench``, which checks every bank reset against that bank's
       connections around the model.
   * - R6
     - A switched-capacitor CMFB has no DC path, so the first conversions can
       start with the outputs at a rail and the banks holding power-up charge.
     - serious
     - Reset holds both banks and both summing nodes in reset and precharges the
       CMFB capacitors; reset lasts 200 ns and four conversions are discarded.
     - The ramp from reset at every corner, whose first kept conversion's
       output common mode must lie within 50 mV of ``vcm`` (row
       ``first_common_mode``).
   * - R7
     - About 450 devices for 7.3 us could take 50 minutes a ramp.
     - serious
     - The ramp is budgeted at 15 minutes on one thread at tt; driver stages and
       forced time points are cut first. Measured at 23 minutes a ramp in
       the sign-off run of commit f39dae4. With the sub-ADC logic in the
       sequencer and one-inverter drivers, the 64-step ramp took 9.2
       CPU-minutes at tt on the schematic (see the note on the ramp's run time).
     - The ramp's run time from its log, and CI's total time.
   * - R8
     - If the back end held at the fall of phi1, bank Y's release at tick 7 would
       inject signal-dependent charge into the held residue.
     - serious
     - ``be_sample`` falls with phi1e at tick 6.5, half a tick before bank Y
       leaves stage 2.
     - The ramp bench's back end is bottom-plate sampled at the fall of
       ``be_sample``, and its script refuses a run whose ``be_sample`` does not
       fall just after a falling clock edge.
   * - R9
     - A configuration of kind models checks no DRC or LVS, so a MIM short in the
       drawn core would pass.
     - minor
     - The drawn core gets a configuration of its own, of kind analog.
     - KLayout and Magic DRC and LVS on the drawn core through its own
       configuration; a planted bottom-plate fault in the layout is caught by LVS.
   * - R10
     - Summing-node coupling to the stage's own output sits across the bank and
       costs about 0.2 mV per fF at the input.
     - minor
     - The layout shields the summing nodes and keeps the coupling under 0.5 fF.
     - The capacitors of the extracted core: none from a summing node to its
       own output, and at most 0.32 fF to the bottom plates of one bank on the
       same side (see the note on summing nodes coupled to the bank bottom plates).
   * - R11
     - Stage-2 comparators latching at tick 12 leave only 3.9 time constants for
       their kickback to settle before the bank freezes.
     - minor
     - They latch at tick 11 and stay latched until phi1.
     - The ramp; the comparison with the stage-2 comparator clock held off is not
       run yet.
   * - R12
     - The first noise budget left out the summing-node attenuation and the
       autozero switch's kT/C on the bank.
     - minor
     - Both terms are in the budget (200 uV rms with 1.5 pF banks).
     - ``noise`` bench, which holds the cells in each phase and prints each term.
   * - S1
     - A gain-boosting amplifier is a feedback loop of its own. With 20 degrees
       of margin at ff and -40 C it can ring and still let the outer loop show
       55 degrees and the ramp pass.
     - serious
     - Each booster's own loop is held to the same 55 degrees as the outer loops,
       in the amplify and in the unity-feedback state.
     - ``stability`` bench (``boost_pm_deg``) through the booster ports of row
       B1; open in ``signoff/pending``.


Review of the landed design
===========================

The first circuit that runs was reviewed at commit bd3e7db by reading every
netlist and bench, the ramp waveforms at tt and a clean-clone CI run. These
rows are that review's findings and the faults met while the stage-1 core was
drawn and extracted after it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The stability and noise benches rebuilt stage 1 from copies of its parts
       (other CMFB phase order, 19.4 um units, another autozero switch, a lumped
       summing node), so the margin that the specification judges on the
       extracted core could not be run on it.
     - serious
     - Both benches and the new ``core_loop`` hold ``mdac1_core`` and ``mdac2``
       themselves. Each cell brings its OTA outputs (``amp1``, ``amp2``) out apart
       from the network side (``out1``, ``out2``), joined at the top level, and the
       probes sit between them. The operating point is the end of a power-up
       transient, because the held CMFB has no DC path.
     - ``stability``, ``noise`` and ``core_loop`` on the extracted core at every
       corner. The booster loops close inside the OTA and no port opens them, so
       ``booster_margin`` stays open (see the note on loops inside the cells).
   * - L2
     - The stage-1 autozero switch's interleaved strips couple each summing node
       to its own output by 3 to 5 fF across the bank.
     - serious
     - The autozero is a tee switch with its middle node held on ``vcm`` while
       open, and the layout keeps the summing nodes away from the outputs.
     - Row ``summing_node_coupling`` of the core's configuration (no capacitor
       extracted). ``make coupling RAMP=8`` puts 5 fF from each summing node to
       its output into the schematic: the worst error at tt went from 0.099 to
       0.556 mV.
   * - L3
     - Copies made with ``m=`` share one mismatch draw sized for a single
       finger, so the three-seed row measured OTA offset and not capacitor ratio.
     - serious
     - Every ``m=N`` device gives ``mult=N`` too, which the kit's mismatch terms
       read, and LVS accepts.
     - ``make mc`` over ten seeds (``doc/mc_schematic.md`` on the core's
       schematic, ``doc/mc.md`` on its extraction) and the three-seed row.
   * - L4
     - ``bank_alternation`` and ``coarse_sum`` read only the sequencer's outputs,
       ``first_cm_v`` had no limit, and the ``switches`` bench measured ``tg_s``,
       which no circuit uses, and not ``cmsw``.
     - minor
     - Alternation is read on the bank plates (the unfolded bank's f plates lie
       on the stage-2 outputs), the first kept common mode has a row
       (0.85 to 0.95 V), ``cmsw`` and the tee switch are measured and ``tg_s`` is
       gone.
     - Rows ``bank_alternation``, ``first_common_mode``, ``switch_settling`` and
       ``precharge_settling``; ramp analysis tests with inputs in
       ``tests/cases/``.
   * - L5
     - Eight ramps of 21 to 23 CPU-minutes made CI about 200 CPU-minutes, too
       much for a 2-core machine once the core is drawn.
     - serious
     - The sub-ADC logic moved into the sequencer and each switch control is one
       inverter a polarity (681 to 469 MOS devices). The extracted core's
       parallel fingers are joined into one device each (``m`` and ``mult``), so
       it simulates about as fast as its schematic.
     - 64-step ramp at tt: 9.2 CPU-minutes on the schematic; a 3-step ramp on
       the extracted core 6.2 CPU-minutes with Magic's fingers and 3.2 with them
       joined, for the same residues. CI's CPU time is in the closing record of
       each run.
   * - E1
     - The first extraction of the drawn core gave up to 1.44 mV of residue error
       at tt, against 0.08 mV on its schematic. Simulating it with subsets of its
       capacitors put the cause in the couplings between signal nets: the
       stage-2 summing node ``s2n`` saw 3 fF from switch controls that ``s2p``
       did not (about 0.7 mV alone), and bank top plates, sampling plates and
       port nets had couplings of 10 to 47 fF without a mirror on the other side.
     - serious
     - The array and port wiring are routed as mirror images with shields
       between charge nets, and the balance is a row of the core's
       configuration.
     - Row ``charge_net_balance`` (at most 0.5 fF) and the ramp on the extracted
       core at every corner.
   * - E2
     - The stability bench ran its differential and common-mode drives in one AC
       analysis, relying on symmetry to keep them apart. On the extracted core a
       little of the 1 A common-mode drive turned differential and the stage-1
       margin read 10.7 degrees.
     - serious
     - Each kind of drive has an AC analysis of its own.
     - ``stability`` on the extracted core agrees with ``core_loop`` (81.0
       degrees at tt on both).
   * - C1
     - The locked corners move process, passives, supply and temperature
       together. At fs and at ss with fast (low) passives and 125 C, the first
       circuit's noise was 244.5 and 239.8 uV rms against 230, because the least
       MIM capacitance raises every frozen-noise term.
     - serious
     - 22 um units with both OTAs scaled at the same current density (the note
       on noise over the limit, attempt 3).
     - Row ``noise_crossed`` of ``signoff/crossed.toml`` at eight crossings in
       CI (182.2 to 199.2 uV rms); every other short bench once at the same
       crossings with ``make crossed``, all within their rows
       (``doc/crossed_corners.md``).
   * - M1
     - A model built from the drawn capacitor ratios and the OTA gains gives a
       ramp error of about 0.1 mV at tt, where the extracted core gives 0.468,
       and a gain and offset fitted per bank still left single steps 0.29 mV
       off, because each stage-1 residue carries about 1e-3 of the conversion
       before (its input and both DAC levels).
     - serious
     - The model's block bench runs both stages on the cells with forced
       digits over a fixed-seed walk of conversions, and the model carries each
       bank's ratio errors, offset and memory terms (the note on model residues
       that missed the transistors).
     - Goals ``model_agreement_*`` at every corner (the model's ramp against
       the transistor ramp, within 0.25 mV).
   * - M2
     - At ss_cold a conversion whose D1 goes between -1 and +1 (a step of 1.1 V
       or more, over-range included) came out 3.7 to 5.2 mV short, with 8
       conversions of the ``steps`` pattern more than 1 LSB off. OTA1 slews the
       kick of the Cs1 bottom plates off the summing node through its autozero
       tee at ss_cold's 130 uA tail until tick 4 and is still 2.1 mV off when
       phi1e falls. A 1 MHz full-scale sine steps by up to 0.34 V at its zero
       crossings, and a motor drive meets full-scale steps at every PWM edge.
     - serious
     - The reset of the bank that has just joined stage 1 runs on through tick
       3 of sampling, so its reset and stage-1 switches hold the summing node
       and ``out1`` on vcm while Cs1 leaves its DAC levels. The charge comes
       from vcm, and OTA1 has 3.5 ticks left for its offset (the note on the
       step recovery). The logic bench checks the overlap rule of R5.
     - ``steps`` bench at every corner (rows ``step_error`` and
       ``step_code_errors``). The planted fault ``sampling_clamp_dropped`` is
       caught by the logic bench. With OTA1's bias at 15 uA (D6) the steps
       bench passes without the clamp too (the note on the step recovery).
   * - B1
     - The booster loops close inside each OTA, so no port drive opens them and
       their margin row had no figure.
     - minor
     - The booster outputs and cascode gates are ports of both stages, joined
       at the top level, and the ``stability`` bench puts a Tian probe in each
       join.
     - ``stability`` (row ``booster_margin``, every corner).
   * - T1
     - The first routed sequencer missed setup by 1.23 ns at the slow corner:
       output budgets on the falling edge were overwritten in the SDC, set
       flip-flops were slow, the tick comparisons became a half-adder ripple,
       and the comparator loop has half a tick.
     - serious
     - The fixes of the note on the sequencer's slow-corner timing, with the
       outputs buffered with ``buf_8`` and held to 0.3 ns edges.
     - Rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack``
       (bench ``flow``).
   * - T2
     - Bank A's reset starting at tick 6 instead of 8 overlaps its own
       connection to stage 2 and removes part of the held residue (R5's case in
       the logic).
     - serious
     - The logic bench checks every bank reset against that bank's
       connections, with half a tick of margin.
     - Row ``logic_bench`` and its planted fault.
   * - D1
     - In the ``stability`` bench the differential current-drive run left
       ``@iap2[acmag]``, ``@ian2[acmag]`` and ``@ian2[acphase]`` set, so every
       booster run after it drove the idle OTA2's outputs too. OTA2's
       differential booster loops in its idle then read a return ratio of -1,
       and the booster row was written up as out of reach.
     - serious
     - Every AC run starts from one block that turns every probe source off,
       then drives only its own. All 16 booster loops cross cleanly, 67.3
       (ff_hot) to 88.7 degrees over the five corners.
     - ``stability`` (row ``booster_margin``, every corner); the note on loops
       inside the cells.
   * - D2
     - Every figure came from a slow ramp, and no bench gave the circuit a
       full-scale step or an over-range input (M2's case).
     - serious
     - The ``steps`` bench converts a fixed pattern of 22 conversions on the
       same cells and back end as the ramp: every D1 transition with
       full-scale steps in both directions on both banks, and conversions at
       +-0.9 V each followed by an in-range one on both banks. The fix is M2's.
     - Rows ``step_error`` (0.9 mV, the specification's residue limit) and
       ``step_code_errors`` at every corner.
   * - D3
     - The banks coupled into each other across p and n: ``bka_tp`` saw
       1.445 fF of ``bkb_dn`` but 0.518 fF of ``bkb_dp``, -0.84 fF
       differentially, which left about 1e-3 of the previous residue in bank
       B. The balance row compares a net only with its mirror, so a crossed
       coupling passed it.
     - serious
     - The summing row, input switches and channels were reordered so that no
       bank top plate meets the other bank's bottom plates and the edges
       between the banks cancel, with ground tracks between the pairs that
       count (the note on the crossed coupling between the banks).
     - Row ``differential_coupling`` of the drawn core (0.25 fF), which reads
       every charge pair against every differential pair that moves apart
       from it, and its planted fault ``layout_bank_tracks_adjacent``.
   * - D4
     - The MIM array was centred for f and d together, not on the ratios that
       set the gains, so a gradient of 0.1% a row entered Cd/Cf whole and a
       bowl-shaped one made the two banks' gains differ every other conversion.
     - serious
     - The array is a differential common centroid: every n unit sits
       opposite its p unit through the centre, the two banks' f units share
       one ring and their d units another, and each Cs1 half has a unit in the
       outer and the inner ring (the note on the array's centroid).
     - ``make gradient`` (``doc/gradient.md``), outside CI: the bowl moved the
       banks' gain difference by -5690 ppm on the old array and 1 ppm on the
       new one.
   * - D5
     - The model took its settling time constant from the AC crossover and let
       free ratio terms absorb the rest, had no term that depends on the step
       between samples, and no output range.
     - serious
     - Settling and slew are fitted on the stage transient, each OTA's output
       range comes from a block bench and clips the model, a recovery term is
       fitted on full-scale and over-range steps of the stage bench's own
       pattern, and the ratios come from the cell's capacitances.
     - Goals ``model_steps_agreement_*``: the model within 0.25 mV of the
       transistors on the ``steps`` pattern, which no fit uses, at every corner.
   * - D6
     - The extracted core's residue error is a sum of several effects, some of
       opposite sign, and no run showed their shares.
     - for margin
     - The ``model`` bench prints the budget at the worst ramp step and the
       slope of each stage-1 segment, each effect found by switching it off.
       The budget pointed at OTA1's finite gain and settling, so OTA1's bias
       is now 15 uA (the note on the residue margin and OTA1's bias). The
       ramp's worst error fell to 0.14 to 0.33 mV over the corners, short of
       0.30 mV at ss_cold and ss_hot.
     - ``model`` bench at every corner; the budget table in the model's
       document.
   * - U1
     - README and datasheet gave 0.75 pF units, no over-range bound for
       ``steps``, nor the invalid conversions after reset.
     - minor
     - 22 um units (0.98 pF), the +-0.9 V bound and four invalid conversions
       after reset, stated.
     - Ports table, ``step_error``.
